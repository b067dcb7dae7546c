"""Tone phasor tests."""

import numpy as np
import pytest

from kaolna.cubic import fit_a1_a3, iip3_amplitude
from kaolna.spectrum import tone_amplitudes, tone_phasors, two_tone_products

F1, F2 = 2.13e9, 2.15e9
WINDOW = (20e-9, 120e-9)


def sample_times(seed=1, stop=125e-9, step=1e-11):
    # Jittered steps as a transient simulator takes them
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.0, int(2 * stop / step))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


def two_tone_waves(amp, a1, a2, a3, delay=0.0, phases=(0.4, -1.1)):
    t = sample_times()

    def tones(time):
        return amp * (np.cos(2 * np.pi * F1 * time + phases[0]) + np.cos(2 * np.pi * F2 * time + phases[1]))

    x = tones(t)
    shifted = tones(t - delay)
    return t, x, a1 * shifted + a2 * shifted**2 + a3 * shifted**3


def test_phasors_known_tones():
    t = sample_times()
    v = 0.3 + 0.5 * np.cos(2 * np.pi * F1 * t + 0.7) - 0.2 * np.sin(2 * np.pi * F2 * t)
    got = tone_phasors(t, v, [0.0, F1, F2, 2.17e9], window=WINDOW)
    want = [0.3, 0.5 * np.exp(0.7j), 0.2j, 0.0]
    assert np.allclose(got, want, atol=1e-4), f"phasors {got}"


def test_phasors_bad_window():
    t = sample_times()
    v = np.cos(2 * np.pi * F1 * t)
    with pytest.raises(ValueError):
        tone_phasors(t, v, [F1], window=(20e-9, 120.05e-9))
    with pytest.raises(ValueError):
        tone_phasors(t, v, [F1], window=(30e-9, 130e-9))
    coarse = t[::8]
    with pytest.raises(ValueError):
        tone_phasors(coarse, np.cos(2 * np.pi * F1 * coarse), [F1], window=WINDOW)


@pytest.mark.parametrize("a1, a3, delay", [
    (10.0, -30.0, 0.0),
    (10.0, -30.0, 0.37e-9),
    (10.0, 30.0, 0.37e-9),
    (-10.0, -30.0, 1.2e-9),
])
def test_two_tone_recovers_polynomial(a1, a3, delay):
    amps, fund, im3 = [], [], []
    for amp in (0.05, 0.1):
        t, x, y = two_tone_waves(amp, a1, 3.0, a3, delay)
        products = two_tone_products(t, x, y, F1, F2, WINDOW)
        assert products["amp_in"] == pytest.approx(amp, rel=1e-3)
        assert products["im3_low"] == pytest.approx(products["im3_high"], rel=1e-2)
        assert products["phase_error_deg"] < 0.1, f"phase error {products['phase_error_deg']}"
        amps.append(products["amp_in"])
        fund.append(products["fund_out"])
        im3.append((products["im3_low"] + products["im3_high"]) / 2)
    a1_fit, a3_fit = fit_a1_a3(amps, fund, im3)

    assert a1_fit == pytest.approx(a1, rel=1e-2), f"a1 {a1_fit}"
    assert a3_fit == pytest.approx(a3, rel=1e-2), f"a3 {a3_fit}"
    assert abs(products["delay_s"] - delay) < 1e-12, f"delay {products['delay_s']}"
    assert iip3_amplitude(a1_fit, a3_fit) == pytest.approx(2 / 3, rel=1e-2)


def test_two_tone_sign_without_delay():
    # Check the sign with the tones given high first
    for a3 in (-30.0, 30.0):
        t, x, y = two_tone_waves(0.1, 10.0, 0.0, a3)
        products = two_tone_products(t, x, y, F2, F1, WINDOW)
        assert products["fund_out"] > 0 and np.sign(products["im3_low"]) == np.sign(a3), f"{products}"


def test_two_tone_unbalanced_input():
    t = sample_times()
    x = 0.1 * np.cos(2 * np.pi * F1 * t) + 0.05 * np.cos(2 * np.pi * F2 * t)
    with pytest.raises(ValueError):
        two_tone_products(t, x, 10 * x, F1, F2, WINDOW)


def test_amplitude_of_small_tone_beside_large_one():
    # A tone 90 dB under a blocker at a frequency that is not one of the two-tone pair
    t = sample_times()
    v = 0.5 * np.cos(2 * np.pi * 1.95e9 * t + 0.2) + 1e-5 * np.sin(2 * np.pi * 2.14e9 * t)
    got = tone_amplitudes(t, v, [2.14e9, 1.95e9], WINDOW, present=[1.95e9])
    assert got == pytest.approx([1e-5, 0.5], rel=1e-3), f"amplitudes {got}"


def test_amplitude_needs_window_coherent_with_every_tone():
    # 50 ns holds whole periods of 2140 MHz but not of the 1950 MHz blocker, which then swamps the bin
    t = sample_times()
    v = 0.5 * np.cos(2 * np.pi * 1.95e9 * t) + 1e-5 * np.cos(2 * np.pi * 2.14e9 * t)
    assert tone_amplitudes(t, v, [2.14e9], (20e-9, 70e-9))[0] > 1e-3
    with pytest.raises(ValueError):
        tone_amplitudes(t, v, [2.14e9], (20e-9, 70e-9), present=[1.95e9])
    with pytest.raises(ValueError):
        tone_amplitudes(t, v, [2.14e9], None)
    with pytest.raises(ValueError):
        tone_amplitudes(t, v, [], WINDOW)
    with pytest.raises(ValueError):
        tone_amplitudes(t, v, [2.14e9], WINDOW, present=[np.nan])
