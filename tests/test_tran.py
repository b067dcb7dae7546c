"""Code-stepping transient tests."""

import numpy as np
import pytest

from kaolna import tran
from kaolna.spectrum import cycle_phasors, tone_phasors
from kaolna.tran import (check_schedule, compliance, hold_gains, lowest_per_change, pin_codes, settling_time,
                         step_errors)

F = 2.14e9
HOLD = 120e-9
EDGE = 200e-12
SCHEDULE = (3, 2, 1, 0, 1, 2, 3)
A_IN = 3e-3


def sample_times(stop, step=5e-12, seed=2):
    # Jittered steps as a transient simulator takes them, with every hold boundary present
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, int(1.2 * stop / step))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    times = np.union1d(times[times < stop], HOLD * np.arange(int(round(stop / HOLD)) + 1))
    return times


def settle_expected(before_db, after_db, tau, settled_db, band_db=0.1):
    # Gain moves from before_db to after_db with time constant tau in amplitude;
    # time until it stays within band_db of settled_db, the value the window measures
    target = settled_db + band_db * np.sign(before_db - after_db)
    before, after, edge = (10 ** (gain / 20) for gain in (before_db, after_db, target))
    return tau * np.log((before - after) / (edge - after))


def stepped_waves(gains, taus, glitch=None):
    t = sample_times(len(gains) * HOLD)
    amp = np.empty_like(t)
    for slot, gain in enumerate(gains):
        inside = (t >= slot * HOLD) & (t <= (slot + 1) * HOLD)
        settled = A_IN * 10 ** (gain / 20)
        if slot == 0:
            amp[inside] = settled
            continue
        before = A_IN * 10 ** (gains[slot - 1] / 20)
        amp[inside] = settled + (before - settled) * np.exp(-(t[inside] - slot * HOLD) / taus[slot - 1])
    if glitch is not None:
        start, width, depth_db = glitch
        amp[(t >= start) & (t < start + width)] *= 10 ** (-depth_db / 20)
    vin = A_IN * np.cos(2 * np.pi * F * t + 0.3)
    vout = 0.4 + amp * np.cos(2 * np.pi * F * t - 1.1)
    return t, vin, vout


def test_cycle_phasors_known_tone():
    t = sample_times(2 * HOLD)
    v = 0.5 + 0.2 * np.cos(2 * np.pi * F * t + 0.7) + 0.05 * np.cos(4 * np.pi * F * t)
    starts, phasors = cycle_phasors(t, v, F, 200e-9, 30)
    assert np.allclose(phasors, 0.2 * np.exp(0.7j), atol=1e-6), f"{phasors[:3]}"
    assert starts[-1] + 1 / F == pytest.approx(200e-9) and starts[0] == pytest.approx(200e-9 - 30 / F)


def test_cycle_phasors_mean_is_the_window():
    t, vin, vout = stepped_waves([18.0, 12.0], [10e-9])
    stop = 2 * HOLD
    _, phasors = cycle_phasors(t, vout, F, stop, 107)
    whole = tone_phasors(t, vout, [F], window=(stop - 107 / F, stop))[0]
    assert abs(phasors.mean() - whole) < 1e-6 * abs(whole)


def test_cycle_phasors_bad_input():
    t = sample_times(HOLD)
    v = np.cos(2 * np.pi * F * t)
    for stop, count in ((HOLD + 1e-9, 10), (HOLD, 300), (HOLD, 0), (HOLD, 2.5)):
        with pytest.raises(ValueError):
            cycle_phasors(t, v, F, stop, count)
    with pytest.raises(ValueError):
        cycle_phasors(t[::12], v[::12], F, HOLD, 10)


GAINS = [18.8, 12.6, 7.0, 1.3, 7.1, 12.7, 18.9]
TAUS = [5e-9, 8e-9, 12e-9, 4e-9, 10e-9, 6e-9]


def test_gains_and_settling_times():
    t, vin, vout = stepped_waves(GAINS, TAUS)
    gains, settles = hold_gains(t, vin, vout, F, HOLD, SCHEDULE, 42, 0.1)
    assert np.allclose(gains, GAINS, atol=1e-3), f"{gains}"
    for slot, (settle, tau) in enumerate(zip(settles, TAUS), start=1):
        want = settle_expected(GAINS[slot - 1], GAINS[slot], tau, gains[slot])
        assert abs(settle - want) < 0.6e-9, f"change {slot}: {settle * 1e9:.2f} ns against {want * 1e9:.2f} ns"


def test_glitch_sets_the_settling():
    # An instant change with a 3 dB dip 20 to 25 ns after the third edge
    gains = [18.0, 12.0, 6.0, 0.0, 6.0, 12.0, 18.0]
    t, vin, vout = stepped_waves(gains, [1e-12] * 6, glitch=(3 * HOLD + 20e-9, 5e-9, 3.0))
    _, settles = hold_gains(t, vin, vout, F, HOLD, SCHEDULE, 42, 0.1)
    assert abs(settles[2] - 25e-9) < 0.6e-9, f"{settles[2]}"
    assert all(settle < 0.6e-9 for slot, settle in enumerate(settles) if slot != 2), f"{settles}"


@pytest.mark.parametrize("slot, tau", [(3, 25e-9), (3, 30e-9), (4, 30e-9), (4, 35e-9)])
def test_unsettled_window_refused(slot, tau):
    # Down, 25 ns takes 111 ns to reach 0.1 dB; up, 30 ns takes 113 ns: past the start of the window
    taus = [5e-9] * 6
    taus[slot - 1] = tau
    t, vin, vout = stepped_waves(GAINS, taus)
    with pytest.raises(ValueError, match=f"hold {slot}"):
        hold_gains(t, vin, vout, F, HOLD, SCHEDULE, 42, 0.1)


def test_slow_but_settled_change_kept():
    # Down, 18 ns reaches 0.1 dB of the final gain at about 80 ns; up, 25 ns at about 94 ns
    taus = [5e-9, 5e-9, 18e-9, 25e-9, 5e-9, 5e-9]
    t, vin, vout = stepped_waves(GAINS, taus)
    gains, settles = hold_gains(t, vin, vout, F, HOLD, SCHEDULE, 42, 0.1)
    for slot in (3, 4):
        want = settle_expected(GAINS[slot - 1], GAINS[slot], taus[slot - 1], gains[slot])
        assert abs(settles[slot - 1] - want) < 0.6e-9, f"change {slot}: {settles[slot - 1]} against {want}"
    # The window's gain stays near the final one
    assert abs(gains[3] - GAINS[3]) < 0.02 and abs(gains[4] - GAINS[4]) < 0.06, f"{gains}"


def test_settling_time_direct():
    starts = np.arange(10) * 1.0
    env = np.array([3.0, 2.0, 0.5, 0.05, 0.2, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert settling_time(starts, env, 1.0, 0.0, 0.0, 0.1, 7.0) == 5.0
    assert settling_time(starts, -env, 1.0, 0.0, 0.0, 0.1, 7.0) == 5.0
    assert settling_time(starts + 0.25, np.zeros(10), 1.0, 0.0, 0.0, 0.1, 7.0) == 0.25
    with pytest.raises(ValueError):
        settling_time(starts, env, 1.0, 0.0, 0.0, 0.1, 4.0)


@pytest.mark.parametrize("gains, worst", [
    # Largest error on the way down, then on the way up
    ([18.0, 11.0, 5.0, -1.0, 5.02, 11.0, 17.0], 0.98),
    ([18.0, 12.0, 6.0, 0.0, 6.0, 12.5, 19.5], 0.98),
])
def test_step_errors_both_directions(gains, worst):
    step, error = step_errors(SCHEDULE, gains)
    assert error == pytest.approx(worst), f"{step}"
    assert len(step) == 6 and np.all(step > 0)


def test_step_sign_from_the_codes():
    step, error = step_errors((3, 2), [12.0, 18.0])
    assert step[0] == pytest.approx(-6.0) and error == pytest.approx(12.02)
    step, error = step_errors((2, 3), [12.0, 18.0])
    assert step[0] == pytest.approx(6.0) and error == pytest.approx(0.02)


@pytest.mark.parametrize("schedule", [(3, 1, 0), (3, 2, 4), (3,), (3, 3)])
def test_bad_schedule(schedule):
    with pytest.raises(ValueError):
        check_schedule(schedule)


def pin_waves(schedule, vdd=1.2, swap=False, shift=0.0):
    t = sample_times(len(schedule) * HOLD, step=50e-12)
    pins = {}
    levels = {3: (1, 1, 1), 2: (0, 1, 1), 1: (0, 0, 1), 0: (0, 0, 0)}
    for index, name in enumerate(("gc2", "gc1", "gc0")):
        corners_t, corners_v = [0.0], [levels[schedule[0]][index] * vdd]
        for slot in range(1, len(schedule)):
            corners_t += [slot * HOLD + shift, slot * HOLD + shift + EDGE]
            corners_v += [levels[schedule[slot - 1]][index] * vdd, levels[schedule[slot]][index] * vdd]
        pins[name] = np.interp(t, corners_t, corners_v)
    if swap:
        pins["gc0"], pins["gc2"] = pins["gc2"], pins["gc0"]
    return t, pins["gc0"], pins["gc1"], pins["gc2"]


def test_pins_follow_the_schedule():
    t, gc0, gc1, gc2 = pin_waves(SCHEDULE)
    assert pin_codes(t, gc0, gc1, gc2, 1.2, HOLD, EDGE, SCHEDULE) == list(SCHEDULE)


@pytest.mark.parametrize("swap, shift", [(True, 0.0), (False, 2e-9), (False, -2e-9)])
def test_pins_off_the_schedule(swap, shift):
    t, gc0, gc1, gc2 = pin_waves(SCHEDULE, swap=swap, shift=shift)
    with pytest.raises(ValueError):
        pin_codes(t, gc0, gc1, gc2, 1.2, HOLD, EDGE, SCHEDULE)


def test_pins_of_another_schedule():
    t, gc0, gc1, gc2 = pin_waves((3, 2, 1, 0, 1, 0, 1))
    with pytest.raises(ValueError, match="hold 5"):
        pin_codes(t, gc0, gc1, gc2, 1.2, HOLD, EDGE, SCHEDULE)


def test_compliance_margin():
    t = np.linspace(0, 1e-6, 1001)
    vdd = np.full_like(t, 1.199)
    vibias = np.full_like(t, 0.7)
    assert compliance(t, vibias, vdd, 1.2) == pytest.approx((0.299, 0.0))
    # A spike on the pin, then a dip of vdd: both count, at their own times
    vibias[400] = 1.05
    margin, when = compliance(t, vibias, vdd, 1.2)
    assert margin == pytest.approx(-0.051) and when == pytest.approx(0.4e-6)
    vibias[400] = 0.7
    vibias[:] = 0.95
    vdd[700] = 1.13
    margin, when = compliance(t, vibias, vdd, 1.2)
    assert margin == pytest.approx(-0.02) and when == pytest.approx(0.7e-6)
    # The nominal vdd caps the limit when the chip sits above it
    vdd[:] = 1.3
    assert compliance(t, vibias, vdd, 1.2)[0] == pytest.approx(0.05)


@pytest.mark.parametrize("dips", [(0.12, 0.08), (0.08, 0.12)])
def test_lowest_casc_per_change(dips):
    # Two dips of unequal depth in holds 1 and 5, in either order; hold 0 is no change and is left out
    t = np.linspace(0, 7 * HOLD, 7001)
    casc = np.full_like(t, 0.32)
    casc[50] = 0.01
    casc[(t > HOLD + 3e-9) & (t < HOLD + 4e-9)] = dips[0]
    casc[(t > 5 * HOLD + 3e-9) & (t < 5 * HOLD + 4e-9)] = dips[1]
    lows = lowest_per_change(t, casc, HOLD, 7)
    assert lows == pytest.approx([dips[0], 0.32, 0.32, 0.32, dips[1], 0.32])
    assert min(lows) == pytest.approx(0.08)


@pytest.mark.parametrize("peaks", [(1.02, 1.05), (1.05, 1.02)])
def test_compliance_worst_of_two(peaks):
    t = np.linspace(0, 1e-6, 1001)
    vibias = np.full_like(t, 0.7)
    vibias[200], vibias[800] = peaks
    margin, when = compliance(t, vibias, np.full_like(t, 1.2), 1.2)
    assert margin == pytest.approx(-0.05) and when == pytest.approx(0.2e-6 if peaks[0] > peaks[1] else 0.8e-6)


def test_least_headroom_picks_the_dip():
    time = np.linspace(0, 10e-9, 11)
    vds = np.full(11, 0.40)
    vds[7] = 0.28
    vdsat = np.full(11, 0.22)
    vdsat[3] = 0.30
    margin, when = tran.least_headroom(time, vds, vdsat)
    assert margin == pytest.approx(0.06) and when == pytest.approx(7e-9)
    # Vdsat above Vds gives a negative margin, not a zero
    margin, _ = tran.least_headroom(time, vdsat, vds)
    assert margin == pytest.approx(-0.18)


@pytest.mark.parametrize("bad", ["short", "nan"])
def test_least_headroom_refuses_bad_input(bad):
    time = np.linspace(0, 1e-9, 4)
    vds = np.array([0.4, 0.4, 0.4, float("nan") if bad == "nan" else 0.4])
    vdsat = np.full(3 if bad == "short" else 4, 0.2)
    with pytest.raises(ValueError):
        tran.least_headroom(time, vds, vdsat)
