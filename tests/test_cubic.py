"""Cubic product tests."""

import numpy as np
import pytest

from kaolna.cubic import (available_power_dbm, fit_a1_a3, harmonics, iip3_amplitude,
                          iip3_dbm, im3_slope, refer_to_fundamental, two_tone)

A1, A2, A3 = 10.0, 3.0, -30.0


def spectrum(signal, count):
    # Peak amplitude per integer bin, signed by the cosine phase
    bins = np.fft.rfft(signal) / count
    amps = 2 * bins.real
    amps[0] /= 2
    return amps


def test_harmonics_against_fft():
    count = 64
    x = 0.2 * np.cos(2 * np.pi * np.arange(count) / count)
    amps = spectrum(A1 * x + A2 * x**2 + A3 * x**3, count)
    got = harmonics(A1, A2, A3, 0.2)
    for key, index in (("dc", 0), ("fund", 1), ("hd2", 2), ("hd3", 3)):
        assert got[key] == pytest.approx(amps[index], abs=1e-12), f"{key}: {got[key]} against {amps[index]}"
    assert got["fund"] == pytest.approx(2.0 - 0.18) and got["hd3"] == pytest.approx(-0.06)


def test_two_tone_against_fft():
    count = 256
    phase = 2 * np.pi * np.arange(count) / count
    x = 0.1 * (np.cos(10 * phase) + np.cos(11 * phase))
    amps = spectrum(A1 * x + A2 * x**2 + A3 * x**3, count)
    got = two_tone(A1, A2, A3, 0.1)
    for key, index in (("dc", 0), ("fund", 10), ("im2", 21), ("im3", 9), ("hd2", 20), ("hd3", 30)):
        assert got[key] == pytest.approx(amps[index], abs=1e-12), f"{key}: {got[key]} against {amps[index]}"
    assert amps[1] == pytest.approx(got["im2"]) and amps[12] == pytest.approx(got["im3"])


@pytest.mark.parametrize("a3", [A3, -A3])
def test_fit_round_trip(a3):
    amps = np.array([0.05, 0.1])
    products = [two_tone(A1, A2, a3, amp) for amp in amps]
    fund = [p["fund"] for p in products]
    im3 = [p["im3"] for p in products]
    a1_fit, a3_fit = fit_a1_a3(amps, fund, im3)
    assert a1_fit == pytest.approx(A1, rel=1e-9) and a3_fit == pytest.approx(a3, rel=1e-9), f"{a1_fit} {a3_fit}"
    assert im3_slope(amps, im3) == pytest.approx(3.0), "IM3 slope"


def test_swapped_sign_changes_fundamental():
    compressed = two_tone(A1, A2, A3, 0.1)["fund"]
    expanded = two_tone(A1, A2, -A3, 0.1)["fund"]
    assert compressed == pytest.approx(1.0 - 0.0675) and expanded == pytest.approx(1.0 + 0.0675)


def test_fit_inverted_amplifier():
    amps = [0.05, 0.1, 0.2]
    products = [two_tone(-A1, 0.0, -A3, amp) for amp in amps]
    a1_fit, a3_fit = fit_a1_a3(amps, [p["fund"] for p in products], [p["im3"] for p in products])
    assert a1_fit == pytest.approx(-A1) and a3_fit == pytest.approx(-A3), f"{a1_fit} {a3_fit}"


@pytest.mark.parametrize("amps, fund, im3", [
    ([0.1], [1.0], [0.01]),
    ([0.1, 0.0], [1.0, 0.0], [0.01, 0.0]),
    ([0.1, -0.2], [1.0, 2.0], [0.01, 0.08]),
    ([0.1, 0.2], [1.0, np.nan], [0.01, 0.08]),
    ([0.1, 0.2], [1.0, 2.0], [0.01]),
])
def test_fit_bad_input(amps, fund, im3):
    with pytest.raises(ValueError):
        fit_a1_a3(amps, fund, im3)


def test_iip3_amplitude():
    assert iip3_amplitude(A1, A3) == pytest.approx(2 / 3)
    assert iip3_amplitude(-A1, -A3) == pytest.approx(2 / 3)
    with pytest.raises(ValueError):
        iip3_amplitude(A1, 0.0)


@pytest.mark.parametrize("zin, dbm", [
    (50.0, 10.0),
    (70.0, 8.66097),
    (25 + 20j, 11.67175),
])
def test_available_power(zin, dbm):
    # 1 V peak at the port, 50 ohm source: 10 log10(|1 + 50/zin|^2 / 400 W / 1 mW)
    got = available_power_dbm(1.0, zin)
    assert got == pytest.approx(dbm, abs=1e-4), f"zin {zin}: {got} dBm"


def test_iip3_dbm_off_fifty():
    # 2/3 V peak at 70 ohm: source EMF (2/3)(120/70), power EMF^2 / 400
    want = 10 * np.log10((2 / 3 * 12 / 7) ** 2 / 400 / 1e-3)
    assert iip3_dbm(A1, A3, 70.0) == pytest.approx(want), "IIP3 at 70 ohm"
    assert want == pytest.approx(5.13915, abs=1e-4)
    assert iip3_dbm(A1, A3, 50.0, rs=50.0) == pytest.approx(10 * np.log10(400 / 9 / 10))


# Refusals of R20

@pytest.mark.parametrize("signs", [(1.0, -1.0), (-1.0, 1.0)])
@pytest.mark.parametrize("a1", [A1, -A1])
def test_fit_refuses_im3_sign_change(signs, a1):
    # Magnitudes of a true cubic, IM3 signs flipped at one level, either level first
    amps = np.array([0.05, 0.1])
    products = [two_tone(a1, 0.0, A3, amp) for amp in amps]
    fund = [p["fund"] for p in products]
    im3 = [sign * abs(p["im3"]) for sign, p in zip(signs, products)]
    with pytest.raises(ValueError, match="IM3 changes sign"):
        fit_a1_a3(amps, fund, im3)
    with pytest.raises(ValueError, match="IM3 changes sign"):
        im3_slope(amps, im3)


@pytest.mark.parametrize("signs", [(1.0, -1.0), (-1.0, 1.0)])
def test_fit_refuses_fundamental_sign_change(signs):
    amps = np.array([0.05, 0.1])
    products = [two_tone(A1, 0.0, A3, amp) for amp in amps]
    fund = [sign * p["fund"] for sign, p in zip(signs, products)]
    im3 = [sign * p["im3"] for sign, p in zip(signs, products)]
    with pytest.raises(ValueError, match="fundamental changes sign"):
        fit_a1_a3(amps, fund, im3)


@pytest.mark.parametrize("a1, a3", [(A1, A3), (A1, -A3), (-A1, A3), (-A1, -A3)])
def test_fit_keeps_every_consistent_sign(a1, a3):
    # IM3 of either sign relative to the fundamental, inverting or not
    amps = np.array([0.1, 0.05])
    products = [two_tone(a1, 0.0, a3, amp) for amp in amps]
    got = fit_a1_a3(amps, [p["fund"] for p in products], [p["im3"] for p in products])
    assert got == pytest.approx((a1, a3), rel=1e-9), f"{got}"


def test_fit_refuses_zero_im3():
    with pytest.raises(ValueError):
        fit_a1_a3([0.05, 0.1], [0.5, 1.0], [0.0, -0.0225])


@pytest.mark.parametrize("zin", [-1e-3 + 50j, -30.0 + 20j, -30.0 - 20j, -70.0])
def test_available_power_refuses_negative_resistance(zin):
    with pytest.raises(ValueError, match="negative real part"):
        available_power_dbm(1.0, zin)
    with pytest.raises(ValueError, match="negative real part"):
        iip3_dbm(A1, A3, zin)


@pytest.mark.parametrize("zin, dbm", [
    # 50/(30 - 20j) = (30 + 20j)/26, |1 + that|^2 = 5.2308, over 400 ohm: 11.1651 dBm
    (30.0 - 20j, 11.16506),
    # 50/(50j) = -j, |1 - j|^2 = 2, over 400 ohm: 5 mW
    (1e-3 + 50j, 6.98970),
])
def test_available_power_keeps_positive_resistance(zin, dbm):
    # Negative reactance and a nearly lossless input stay valid
    assert available_power_dbm(1.0, zin) == pytest.approx(dbm, abs=1e-4)


def test_levels_referred_to_their_fundamental():
    # A reading near 90 degrees turns both products of one level; referred to the fundamental they agree
    fund, im3 = refer_to_fundamental([-6.502e-3, 11.544e-3], [1.594e-6, -9.205e-6])
    assert fund.tolist() == [6.502e-3, 11.544e-3] and im3.tolist() == [-1.594e-6, -9.205e-6]
    assert im3_slope([5.666e-3, 10.069e-3], im3) == pytest.approx(3.04, abs=0.01)


def test_referring_keeps_a_real_sign_change_and_refuses_a_zero():
    # An IM3 that really turns against its fundamental still turns after referring
    fund, im3 = refer_to_fundamental([6.5e-3, 11.5e-3], [1.6e-6, -9.2e-6])
    with pytest.raises(ValueError, match="IM3 changes sign"):
        im3_slope([5.7e-3, 10.1e-3], im3)
    with pytest.raises(ValueError, match="zero"):
        refer_to_fundamental([0.0, 1e-3], [1e-6, 2e-6])
