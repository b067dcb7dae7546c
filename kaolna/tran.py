"""Gain, settling and headroom of a code-stepping transient."""

import math

import numpy as np

from kaolna import steps
from kaolna.opcheck import IBIAS_COMPLIANCE
from kaolna.spectrum import cycle_phasors

NOMINAL_STEP_DB = 6.02


def check_schedule(schedule):
    """Codes held in turn; each change moves by one code."""
    codes = [steps.check_code(code) for code in schedule]
    if len(codes) < 2:
        raise ValueError("a schedule needs at least two codes")
    for before, after in zip(codes, codes[1:]):
        if abs(after - before) != 1:
            raise ValueError(f"change {before} to {after} is not one step")
    return codes


def settling_time(starts, env_db, period, edge, settled_db, band_db, window_start):
    """Time from edge until the envelope stays within band_db of settled_db.

    Each envelope point is the mean over one cycle that starts at starts[i].
    The settling ends with the last cycle outside the band; a cycle outside it
    inside the settled window means the code never settled, and is refused.
    """
    starts = np.asarray(starts, dtype=float)
    env_db = np.asarray(env_db, dtype=float)
    if starts.shape != env_db.shape or starts.size == 0 or not np.all(np.isfinite(env_db)):
        raise ValueError("envelope must be non-empty, finite and match its cycle starts")
    if starts[0] < edge - 1e-6 * period:
        raise ValueError("envelope starts before the edge")
    outside = np.flatnonzero(np.abs(env_db - settled_db) > band_db)
    if outside.size == 0:
        return float(starts[0] - edge)
    end = starts[outside[-1]] + period
    if end > window_start + 1e-6 * period:
        raise ValueError(f"envelope is {env_db[outside[-1]] - settled_db:+.3f} dB off its settled value "
                         f"at {starts[outside[-1]] * 1e9:.2f} ns, inside the settled window")
    return float(end - edge)


def hold_gains(time, vin, vout, frequency, hold, schedule, window_cycles, band_db):
    """Settled gain of each hold and the settling time of each change.

    Hold k spans [k hold, (k + 1) hold], and its pin edge is at k hold. Its
    gain is taken over the last window_cycles whole cycles of the hold, and its
    envelope over every whole cycle that fits the hold, all ending at its end.
    A window whose envelope drifts by more than half the band is still
    settling, so its gain is refused: a change that settles in 4.5 time
    constants leaves 0.05 dB of drift over a 20 ns window that opens at 100 ns.
    """
    codes = check_schedule(schedule)
    period = 1.0 / frequency
    count = int(math.floor(hold * frequency + 1e-9))
    if not 0 < window_cycles < count:
        raise ValueError(f"window of {window_cycles} cycles does not fit a hold of {count}")
    gains, settles = [], []
    for slot, code in enumerate(codes):
        edge, end = slot * hold, (slot + 1) * hold
        starts, cin = cycle_phasors(time, vin, frequency, end, count)
        _, cout = cycle_phasors(time, vout, frequency, end, count)
        if np.any(np.abs(cin) == 0.0):
            raise ValueError(f"no input tone in hold {slot}")

        # Settled gain over the window, the envelope cycle by cycle
        settled = 20.0 * np.log10(abs(cout[-window_cycles:].mean()) / abs(cin[-window_cycles:].mean()))
        envelope = 20.0 * np.log10(np.abs(cout) / np.abs(cin))
        window_start = starts[-window_cycles]
        slope = np.polyfit(starts[-window_cycles:] - window_start, envelope[-window_cycles:], 1)[0]
        drift = slope * window_cycles * period
        if abs(drift) > band_db / 2:
            raise ValueError(f"hold {slot} (code {code}): envelope drifts {drift:+.3f} dB over the settled window")
        try:
            settle = settling_time(starts, envelope, period, edge, settled, band_db, window_start)
        except ValueError as error:
            raise ValueError(f"hold {slot} (code {code}): {error}") from None
        gains.append(float(settled))
        if slot > 0:
            settles.append(settle)
    return gains, settles


def step_errors(schedule, gains):
    """Each change's step (higher code's gain minus lower's) and its error from 6.02 dB."""
    codes = check_schedule(schedule)
    if len(gains) != len(codes):
        raise ValueError("one gain per hold is needed")
    found = []
    for (before, g_before), (after, g_after) in zip(zip(codes, gains), zip(codes[1:], gains[1:])):
        found.append(g_before - g_after if before > after else g_after - g_before)
    found = np.array(found)
    return found, steps.worst_step_error_db(found, NOMINAL_STEP_DB)


def pin_codes(time, gc0, gc1, gc2, vdd, hold, edge, schedule):
    """Check that the pins hold each scheduled code between its edges."""
    codes = check_schedule(schedule)
    time = np.asarray(time, dtype=float)
    levels = [np.asarray(pin, dtype=float) for pin in (gc2, gc1, gc0)]
    for slot, code in enumerate(codes):
        begin = slot * hold + (edge if slot else 0.0)
        inside = (time >= begin + 1e-12) & (time <= (slot + 1) * hold)
        if not inside.any():
            raise ValueError(f"no samples in hold {slot}")
        pattern = []
        for pin in levels:
            high = pin[inside] > vdd / 2
            if high.any() and not high.all():
                raise ValueError(f"a pin changes inside hold {slot}")
            level = int(high[0])
            if np.max(np.abs(pin[inside] - level * vdd)) > 0.05 * vdd:
                raise ValueError(f"a pin is off its level in hold {slot}")
            pattern.append(level)
        found = steps.code_of_pins(*pattern)
        if found != code:
            raise ValueError(f"hold {slot} holds code {found}, the schedule says {code}")
    return codes


def lowest_per_change(time, values, hold, holds):
    """Lowest value from each pin edge to the end of its hold, for holds 1 to holds - 1."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("time and values must match and be finite")
    lows = []
    for slot in range(1, holds):
        during = (time >= slot * hold) & (time <= (slot + 1) * hold)
        if not during.any():
            raise ValueError(f"no samples in hold {slot}")
        lows.append(float(values[during].min()))
    return lows


def compliance(time, vibias, vdd_on_chip, vdd_nominal):
    """Least margin of V(ibias) below vdd - 0.2 V over the run, and when it occurs."""
    time = np.asarray(time, dtype=float)
    vibias = np.asarray(vibias, dtype=float)
    vdd_on_chip = np.asarray(vdd_on_chip, dtype=float)
    if not (time.shape == vibias.shape == vdd_on_chip.shape) or time.size == 0:
        raise ValueError("time, V(ibias) and V(vdd) must match and be non-empty")
    margin = np.minimum(vdd_nominal, vdd_on_chip) - IBIAS_COMPLIANCE - vibias
    if not np.all(np.isfinite(margin)):
        raise ValueError("non-finite V(ibias) or V(vdd)")
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(time[worst])


def least_headroom(time, vds, vdsat):
    """Least Vds - Vdsat over the run, and when it occurs."""
    time = np.asarray(time, dtype=float)
    vds = np.asarray(vds, dtype=float)
    vdsat = np.asarray(vdsat, dtype=float)
    if not (time.shape == vds.shape == vdsat.shape) or time.size == 0:
        raise ValueError("time, Vds and Vdsat must match and be non-empty")
    margin = vds - vdsat
    if not np.all(np.isfinite(margin)):
        raise ValueError("non-finite Vds or Vdsat")
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(time[worst])
