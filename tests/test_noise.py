"""Noise figure tests."""

import numpy as np
import pytest

from kaolna.noise import BOLTZMANN, nf_db

SOURCE_TERM = 4 * BOLTZMANN * 290.0 * 50.0


def test_noiseless_amplifier():
    gain = np.array([2.0, 5.0 + 1.0j])
    nf = nf_db(SOURCE_TERM * np.abs(gain) ** 2, gain, source_noise_included=True)
    assert np.allclose(nf, 0.0, atol=1e-9), f"NF {nf}"


def test_three_db():
    # Amplifier noise equal to the amplified source term doubles the noise
    gain = np.array([3.0, -4.0j])
    onoise = SOURCE_TERM * np.abs(gain) ** 2
    nf = nf_db(onoise, gain)
    assert np.allclose(nf, 10 * np.log10(2.0)), f"NF {nf}"
    nf = nf_db(2 * onoise, gain, source_noise_included=True)
    assert np.allclose(nf, 10 * np.log10(2.0)), f"NF {nf}"


def test_known_ratio():
    nf = nf_db(3 * SOURCE_TERM * 100.0, 10.0)
    assert nf == pytest.approx(10 * np.log10(4.0)), f"NF {nf}"


def test_resistance_and_temperature_used():
    onoise = 4 * BOLTZMANN * 300.0 * 75.0
    assert nf_db(onoise, 1.0, rs=75.0, t0=300.0) == pytest.approx(10 * np.log10(2.0))


@pytest.mark.parametrize("onoise, gain", [
    (0.0, 1.0), (-1e-18, 1.0), (np.nan, 1.0), (1e-18, 0.0), (1e-18, np.inf),
])
def test_bad_input(onoise, gain):
    with pytest.raises(ValueError):
        nf_db(onoise, gain)


def test_below_one_fails():
    with pytest.raises(ValueError):
        nf_db(0.5 * SOURCE_TERM, 1.0, source_noise_included=True)
