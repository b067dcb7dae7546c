"""Figure printing for signoff."""

import math
import re

import numpy as np

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


def _line(name, value, unit):
    if not _NAME.fullmatch(name):
        raise ValueError(f"bad figure name {name!r}")
    if isinstance(value, complex):
        raise ValueError(f"{name}: complex value")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: non-finite value {value}")
    text = f"{name} = {value:.6g}"
    return f"{text} {unit}" if unit else text


def emit(name, value, unit=None):
    print(_line(name, value, unit), flush=True)


def emit_many(name, values, unit=None):
    # Format every line first so a bad value prints nothing
    lines = [_line(name, value, unit) for value in np.ravel(values)]
    if not lines:
        raise ValueError(f"{name}: no values")
    print("\n".join(lines), flush=True)


def emit_table(rows, unit=None):
    """Print several figures, each a (name, value or values) pair, or nothing if one is bad."""
    lines = []
    for name, values in rows:
        values = np.ravel(values)
        if not values.size:
            raise ValueError(f"{name}: no values")
        lines.extend(_line(name, value, unit) for value in values)
    print("\n".join(lines), flush=True)
