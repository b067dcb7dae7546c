"""Touchstone and stability tests."""

from pathlib import Path

import numpy as np
import pytest
import skrf

from kaolna.sparams import least_resistance, load_touchstone, mu_from_s, mu_min, s11_db, s11_spread_db
from kaolna.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["s11_ri.s1p", "s11_db.s1p", "s11_ma.s1p"])
def test_s11_interpolation(name):
    net = load_touchstone(CASES / name)
    got = s11_db(net, [2.0e9, 2.1e9, 2.2e9])
    want = 20 * np.log10([0.1, 0.2, 0.3])
    assert np.allclose(got, want, atol=1e-4), f"{name}: {got} against {want}"


def test_s11_outside_range():
    net = load_touchstone(CASES / "s11_ri.s1p")
    for freqs in ([1.99e9, 2.1e9], [2.1e9, 2.21e9]):
        with pytest.raises(ValueError):
            s11_db(net, freqs)


def test_s11_interpolates_complex():
    # Opposite phases cancel at the midpoint; a magnitude interpolation gives -6 dB
    net = skrf.Network(frequency=skrf.Frequency(1, 2, 2, unit="GHz"),
                       s=np.array([0.5, -0.5]).reshape(2, 1, 1))
    got = s11_db(net, [1.25e9])[0]
    assert abs(got - 20 * np.log10(0.25)) < 1e-9, f"S11 {got} dB"


@pytest.mark.parametrize("name", [
    "garbled_token.s2p", "garbled_columns.s2p", "garbled_no_option.s2p",
    "truncated_row.s2p", "truncated_no_data.s2p", "nonincreasing.s2p",
    "repeated_freq.s2p", "absent.s2p", "wrdata_tran.txt",
])
def test_bad_touchstone_fails(name):
    with pytest.raises(ValueError):
        load_touchstone(CASES / name)


def test_spread_max_first_and_last():
    first = {0: np.array([-10.0, -20.0]), 1: np.array([-14.0, -12.0]), 2: np.array([-12.0, -15.0])}
    assert np.allclose(s11_spread_db(first), [4.0, 8.0]), f"{s11_spread_db(first)}"
    last = {3: np.array([-10.0, -20.0]), 0: np.array([-14.0, -12.0]), 1: np.array([-12.0, -15.0])}
    assert np.allclose(s11_spread_db(last), [4.0, 8.0]), f"{s11_spread_db(last)}"


def test_spread_needs_two_codes():
    with pytest.raises(ValueError):
        s11_spread_db({0: np.array([-10.0])})


def test_mu_matched_attenuator():
    # S11 = S22 = 0, S21 = S12 = k gives mu = 1/k^2
    mu = mu_from_s(0.0, 0.5j, 0.5j, 0.0)
    assert abs(mu - 4.0) < 1e-12, f"mu {mu}"


def test_mu_unilateral():
    # S12 = 0 gives mu = (1-|S11|^2) / (|S22| (1-|S11|^2)) = 1/|S22|
    mu = mu_from_s(0.6 - 0.2j, 0.0, 5.0, 0.25j)
    assert abs(mu - 4.0) < 1e-12, f"mu {mu}"


def test_mu_general_by_hand():
    # S11 = 0.5, S12 = 0.1, S21 = 2, S22 = 0.5: delta = 0.05, |0.5 - 0.025| + 0.2 = 0.675
    mu = mu_from_s(0.5, 0.1, 2.0, 0.5)
    assert abs(mu - 0.75 / 0.675) < 1e-12, f"mu {mu}"


def test_mu_min_from_file():
    net = load_touchstone(CASES / "mu_mixed.s2p")
    mu, freq = mu_min(net)
    assert abs(mu - 1 / 0.64) < 1e-6 and freq == pytest.approx(2.14e9), f"mu {mu} at {freq}"
    mu, freq = mu_min(net, fmax=2.12e9)
    assert abs(mu - 2.0) < 1e-6 and freq == pytest.approx(2.10e9), f"mu {mu} at {freq}"
    mu, freq = mu_min(net, fmin=2.15e9)
    assert abs(mu - 2.5) < 1e-6 and freq == pytest.approx(2.18e9), f"mu {mu} at {freq}"


@pytest.mark.parametrize("order", [[0.5, 0.4, 0.2], [0.2, 0.4, 0.5]])
def test_mu_min_both_orders(order):
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 1, 0] = 3.0
    s[:, 1, 1] = order
    net = skrf.Network(frequency=skrf.Frequency(2.1, 2.2, 3, unit="GHz"), s=s)
    mu, freq = mu_min(net)
    where = net.f[int(np.argmax(order))]
    assert abs(mu - 2.0) < 1e-12 and freq == where, f"mu {mu} at {freq}"


def test_mu_min_empty_range():
    net = load_touchstone(CASES / "mu_mixed.s2p")
    with pytest.raises(ValueError):
        mu_min(net, fmin=3e9)


# Band edges read from GHz files, R20

BAND = (2.11e9, 2.17e9)


@pytest.mark.parametrize("name", ["band_edge_low.s2p", "band_edge_high.s2p"])
def test_s11_band_edges_by_rounding(name):
    # Each file's edge points lie 0.1 Hz outside the band on one side
    net = load_touchstone(CASES / name)
    got = s11_db(net, list(BAND))
    want = 20 * np.log10([0.1, 0.3])
    assert np.allclose(got, want, atol=1e-9), f"{name}: {got} against {want}"


@pytest.mark.parametrize("name, mu_want, f_want", [
    ("band_edge_low.s2p", 1.25, 2.11e9),
    ("band_edge_high.s2p", 1.25, 2.17e9),
])
def test_mu_min_keeps_band_edges(name, mu_want, f_want):
    # The worst point is the edge that rounding puts outside the band
    mu, freq = mu_min(load_touchstone(CASES / name), *BAND)
    assert abs(mu - mu_want) < 1e-9 and freq == pytest.approx(f_want, rel=1e-9), f"{name}: mu {mu} at {freq}"


@pytest.mark.parametrize("name", ["band_edge_low.s2p", "band_edge_high.s2p"])
def test_s11_tolerance_is_one_ppm(name):
    net = load_touchstone(CASES / name)
    s11_db(net, [2.11e9 * (1 - 0.6e-6), 2.17e9 * (1 + 0.6e-6)])
    with pytest.raises(ValueError):
        s11_db(net, [2.11e9 * (1 - 1.5e-6)])
    with pytest.raises(ValueError):
        s11_db(net, [2.17e9 * (1 + 1.5e-6)])


@pytest.mark.parametrize("name", ["band_edge_low.s2p", "band_edge_high.s2p"])
def test_mu_min_tolerance_is_one_ppm(name):
    net = load_touchstone(CASES / name)
    # Bounds 0.6 ppm inside the edge points still keep them, 1.5 ppm inside drop them
    mu, _ = mu_min(net, 2.11e9 * (1 + 0.6e-6), 2.17e9 * (1 - 0.6e-6))
    assert abs(mu - 1.25) < 1e-9, f"{name}: mu {mu}"
    mu, freq = mu_min(net, 2.11e9 * (1 + 1.5e-6), 2.17e9 * (1 - 1.5e-6))
    assert abs(mu - 2.0) < 1e-9 and freq == pytest.approx(2.14e9), f"{name}: mu {mu} at {freq}"


def test_near_repeated_frequency_fails():
    with pytest.raises(ValueError):
        load_touchstone(CASES / "near_repeated_freq.s2p")


@pytest.mark.parametrize("code", [4, -1, 2.5, "0"])
def test_spread_refuses_unknown_code(code):
    table = {0: np.array([-10.0]), 1: np.array([-14.0]), code: np.array([-30.0])}
    with pytest.raises(ValueError, match="unknown gain code"):
        s11_spread_db(table)


def test_casc_resistance_stable():
    table = read_wrdata(CASES / "casc_stable.txt")
    ohm, frequency = least_resistance(table["frequency"], table["z_casc_re"], "casc")
    assert ohm > 0, f"least real part {ohm} ohm at {frequency} Hz"


def test_casc_resistance_refuses_negative():
    # An extracted steering array with nothing on vdd_dump but its bond wire, code 0
    table = read_wrdata(CASES / "casc_oscillating.txt")
    with pytest.raises(ValueError, match="oscillate"):
        least_resistance(table["frequency"], table["z_casc_re"], "casc")
