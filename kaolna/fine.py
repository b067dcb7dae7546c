"""Fine gain over the eight pin patterns."""

import numbers

import numpy as np

from kaolna.wrdata import read_wrdata

UNITS = (1, 2, 3, 4, 5, 6, 7, 8)

# Units of each thermometer code
CODE_UNITS = {3: 8, 2: 4, 1: 2, 0: 1}

# Pin levels between low and high, as fractions of vdd
LOW = 0.1
HIGH = 0.9


def _level(level):
    if isinstance(level, (bool, np.bool_)) or not isinstance(level, numbers.Integral) or level not in (0, 1):
        raise ValueError(f"pin levels must be 0 or 1, got {level!r}")
    return int(level)


def units_of_pins(gc2, gc1, gc0):
    """Units that reach the tank: the fixed one and the legs of 1, 2 and 4 whose pins are high."""
    return 1 + _level(gc0) + 2 * _level(gc1) + 4 * _level(gc2)


def pins_of_units(units):
    """Pin levels (gc2, gc1, gc0) that send units to the tank."""
    check_units(units)
    bits = int(units) - 1
    return (bits >> 2) & 1, (bits >> 1) & 1, bits & 1


def check_units(units):
    if isinstance(units, (bool, np.bool_)) or not isinstance(units, numbers.Integral) or int(units) not in UNITS:
        raise ValueError(f"unknown pattern of {units!r} units, expected one of {UNITS}")
    return int(units)


def units_of_levels(gc2, gc1, gc0, vdd):
    """Units of a pattern from its pin voltages, each read against vdd."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be finite and positive, got {vdd!r}")
    levels = []
    for name, volts in (("gc2", gc2), ("gc1", gc1), ("gc0", gc0)):
        fraction = float(volts) / vdd
        if not np.isfinite(fraction) or LOW < fraction < HIGH:
            raise ValueError(f"{name} at {fraction:.2f} vdd is neither low nor high")
        levels.append(int(fraction >= HIGH))
    return units_of_pins(*levels)


def units_of_record(path):
    """Units of the pattern that an op record's pin voltages set."""
    record = read_wrdata(path)
    names = ("v(gc2)", "v(gc1)", "v(gc0)", "v(vdd)")
    missing = [name for name in names if name not in record]
    if missing:
        raise ValueError(f"{path}: op record lacks {missing}")
    if any(len(record[name]) != 1 for name in names):
        raise ValueError(f"{path}: op record must hold one row")
    return units_of_levels(*(float(record[name][0]) for name in names))


def ideal_db(units):
    """Gain of a pattern below the top pattern, for current that scales with its units."""
    return 20 * np.log10(check_units(units) / 8)


def ladder(gain_db_by_units):
    """Gains of the eight patterns as rows of one table, units 1 first."""
    for units in gain_db_by_units:
        check_units(units)
    missing = [units for units in UNITS if units not in gain_db_by_units]
    if missing:
        raise ValueError(f"patterns missing: {missing} units")
    try:
        rows = [np.asarray(gain_db_by_units[units], dtype=float) for units in UNITS]
    except (TypeError, ValueError):
        raise ValueError("gains must be numbers") from None
    if any(row.ndim > 1 for row in rows):
        raise ValueError("each pattern's gain must be one value or one value per frequency")
    rows = [np.atleast_1d(row) for row in rows]
    if len({row.size for row in rows}) != 1 or rows[0].size == 0:
        raise ValueError("patterns have different or no frequency counts")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError("non-finite gain")
    return table


def deviation_db(gain_db_by_units):
    """Each pattern's gain less the top gain and 20 log10(k/8), one row per pattern."""
    table = ladder(gain_db_by_units)
    ideal = np.array([ideal_db(units) for units in UNITS])[:, None]
    return table - table[-1] - ideal


def error_db(gain_db_by_units):
    """Largest deviation from the ideal ladder over every pattern, at each frequency."""
    return np.max(np.abs(deviation_db(gain_db_by_units)), axis=0)


def rise_db(gain_db_by_units):
    """Least gain rise from k to k + 1 units over k = 1 to 7, at each frequency."""
    return np.min(np.diff(ladder(gain_db_by_units), axis=0), axis=0)


def worst_pattern(gain_db_by_units):
    """Units and frequency index of the largest deviation, and the deviation with its sign."""
    deviation = deviation_db(gain_db_by_units)
    row, column = np.unravel_index(int(np.argmax(np.abs(deviation))), deviation.shape)
    return UNITS[row], int(column), float(deviation[row, column])
