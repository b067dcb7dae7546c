"""Drawn-core bench figures."""

import math

import numpy as np

from kaolna import freq, steps
from kaolna.opcheck import I_M1, TOLERANCE
from kaolna.wrdata import read_wrdata

# Band frequencies, 2110 to 2170 MHz in 10 MHz steps
BAND_HZ = 2.11e9 + 10e6 * np.arange(7)
# M1's current from its coil voltage and from the coil's own branch must agree this well,
# or the bench's source coil is not the macro's
COIL_AGREEMENT = 0.01
# A gate line within 1% of vdd of its level
LINE_TOLERANCE = 0.01
# The block benches hold casc with bench devices and no M1 probe, so they judge casc itself:
# M1's Vdsat (0.21 to 0.25 V over the corners) plus a few tens of mV
CASC_MIN = 0.25


def read_point(path, names):
    """One operating point from a wrdata record, as floats by name."""
    vectors = read_wrdata(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"{path}: op record lacks {missing}")
    rows = {len(vectors[name]) for name in names}
    if rows != {1}:
        raise ValueError(f"{path}: op record must hold one row, holds {sorted(rows)}")
    return {name: float(vectors[name][0]) for name in names}


def check_band(frequency):
    """Refuse a sweep that is not the seven band frequencies in order."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != BAND_HZ.shape or not np.all(freq.same(frequency, BAND_HZ)):
        raise ValueError(f"sweep is not 2110 to 2170 MHz in 10 MHz steps: {frequency}")


def m1_faults(i_from_voltage, i_from_branch, vcasc):
    """Reasons why a bench's M1 is off its design point; empty when it is."""
    values = (i_from_voltage, i_from_branch, vcasc)
    if not all(math.isfinite(value) for value in values):
        return [f"non-finite operating point {values}"]
    found = []
    if abs(i_from_voltage / I_M1 - 1) > TOLERANCE:
        found.append(f"M1 carries {i_from_voltage * 1e3:.3f} mA, not {I_M1 * 1e3:.1f} mA within 10%")
    if i_from_branch == 0 or abs(i_from_voltage / i_from_branch - 1) > COIL_AGREEMENT:
        found.append(f"M1 current from the coil voltage, {i_from_voltage * 1e3:.3f} mA, differs from the "
                     f"coil's branch current, {i_from_branch * 1e3:.3f} mA")
    if vcasc < CASC_MIN:
        found.append(f"casc {vcasc:.3f} V is below {CASC_MIN} V")
    return found


def line_faults(levels, code, vdd):
    """Gate lines off the levels of a code; levels holds v(gl0) .. v(gd2)."""
    gc2, gc1, gc0 = steps.pins(code)
    want = {}
    for index, on in enumerate((gc0, gc1, gc2)):
        want[f"v(gl{index})"] = on * vdd
        want[f"v(gd{index})"] = (1 - on) * vdd
    found = []
    for name, level in want.items():
        value = levels[name]
        if not abs(value - level) <= LINE_TOLERANCE * vdd:
            found.append(f"{name} is {value:.3f} V, not {level:.3f} V in code {code}")
    return found


def s11_db(s11):
    s11 = np.atleast_1d(np.asarray(s11, dtype=complex))
    if s11.size == 0 or not np.all(np.isfinite(s11)):
        raise ValueError("S11 must be non-empty and finite")
    magnitude = np.abs(s11)
    if np.any(magnitude == 0):
        raise ValueError("S11 of zero")
    return 20.0 * np.log10(magnitude)


def tank_steps_db(current_by_code):
    """Steps of the tank current from each code to the next lower, rows 3-2, 2-1 and 1-0."""
    level = {}
    for code, current in current_by_code.items():
        current = np.atleast_1d(np.asarray(current, dtype=complex))
        if current.size == 0 or not np.all(np.isfinite(current)) or np.any(current == 0):
            raise ValueError(f"code {code}: tank current must be non-empty, finite and non-zero")
        level[code] = 20.0 * np.log10(np.abs(current))
    return steps.steps_db(level)


def mirror_error_pct(current, design=I_M1):
    """Magnitude of a current's error from its design value, in percent."""
    if not math.isfinite(current) or current <= 0:
        raise ValueError(f"M1 current {current} A is not a positive number")
    return 100.0 * abs(current / design - 1)
