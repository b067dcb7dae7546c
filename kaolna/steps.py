"""Gain step figures."""

import numpy as np

CODES = (0, 1, 2, 3)


def _table(gain_db_by_code):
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
