"""Gain step figures."""

import numbers

import numpy as np

CODES = (0, 1, 2, 3)

# Thermometer pins (gc2, gc1, gc0) of each code
_PINS = {3: (1, 1, 1), 2: (0, 1, 1), 1: (0, 0, 1), 0: (0, 0, 0)}


def check_code(code):
    """Return the code as an int, or refuse anything but 0, 1, 2 and 3."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral) or int(code) not in CODES:
        raise ValueError(f"unknown gain code {code!r}, expected one of {CODES}")
    return int(code)


def pins(code):
    """Pin levels (gc2, gc1, gc0) of a code."""
    return _PINS[check_code(code)]


def code_of_pins(gc2, gc1, gc0):
    """Code of a thermometer pin pattern; the other four patterns are refused."""
    pattern = (gc2, gc1, gc0)
    if any(isinstance(level, (bool, np.bool_)) or level not in (0, 1) for level in pattern):
        raise ValueError(f"pin levels must be 0 or 1, got {pattern}")
    for code, levels in _PINS.items():
        if levels == pattern:
            return code
    raise ValueError(f"pins gc2 gc1 gc0 = {pattern} are not a thermometer code")


def _table(gain_db_by_code):
    for code in gain_db_by_code:
        check_code(code)
    missing = [code for code in CODES if code not in gain_db_by_code]
    if missing:
        raise ValueError(f"gain codes missing: {missing}")
    try:
        table = np.array([np.atleast_1d(np.asarray(gain_db_by_code[code], dtype=float))
                          for code in CODES])
    except ValueError:
        raise ValueError("codes have different frequency counts") from None
    if not np.all(np.isfinite(table)):
        raise ValueError("non-finite gain")
    return table


def steps_db(gain_db_by_code):
    table = _table(gain_db_by_code)
    return np.array([table[3] - table[2], table[2] - table[1], table[1] - table[0]])


def range_db(gain_db_by_code):
    table = _table(gain_db_by_code)
    return table[3] - table[0]


def worst_step_error_db(steps, nominal=6.02):
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise ValueError("steps must be non-empty and finite")
    return float(np.max(np.abs(steps - nominal)))


def worst(values, kind="min"):
    """Return the worst value and its index (a tuple for arrays above 1-D)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values must be non-empty and finite")
    if kind == "min":
        flat = int(np.argmin(values))
    elif kind == "max":
        flat = int(np.argmax(values))
    else:
        raise ValueError(f"kind must be 'min' or 'max', got {kind!r}")
    index = flat if values.ndim <= 1 else tuple(int(i) for i in np.unravel_index(flat, values.shape))
    return float(values.flat[flat]), index
