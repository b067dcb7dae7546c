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


def test_options_any_order():
    net = load_touchstone(CASES / "options_any_order.s2p")
    assert np.allclose(net.f, [2.10e9, 2.20e9], rtol=1e-12), f"frequencies {net.f}"
    assert np.allclose(net.z0, 50.0), f"z0 {net.z0}"
    # Columns are S11 S21 S12 S22; scikit-rf indexes [to, from]
    want = np.array([[[0.1 - 0.2j, 0.01 + 0.02j], [3.0 + 0.5j, 0.3 - 0.4j]],
                     [[0.2 - 0.1j, 0.02 - 0.01j], [-2.5 + 1.0j, 0.4 - 0.3j]]])
    assert np.allclose(net.s, want, atol=1e-12), f"S {net.s}"


def test_options_reference_first():
    net = load_touchstone(CASES / "options_reference_first.s1p")
    assert np.allclose(net.f, [2.1e9, 2.2e9], rtol=1e-12), f"frequencies {net.f}"
    assert np.allclose(net.z0, 75.0), f"z0 {net.z0}"
    assert np.allclose(net.s[:, 0, 0], [0.2j, -0.4j], atol=1e-12), f"S11 {net.s[:, 0, 0]}"


def test_options_defaults():
    # A bare option line reads as GHz S MA R 50
    net = load_touchstone(CASES / "options_defaults.s1p")
    assert np.allclose(net.f, [2.0e9, 2.2e9], rtol=1e-12), f"frequencies {net.f}"
    assert np.allclose(net.z0, 50.0), f"z0 {net.z0}"
    assert np.allclose(net.s[:, 0, 0], [-0.1, 0.3j], atol=1e-12), f"S11 {net.s[:, 0, 0]}"


def test_noise_block():
    net = load_touchstone(CASES / "noise_block.s2p")
    assert np.allclose(net.f, [2.10e9, 2.14e9, 2.18e9], rtol=1e-12), f"frequencies {net.f}"
    s21 = 4.5 * np.exp(1j * np.deg2rad(110))
    s12 = 0.03 * np.exp(1j * np.deg2rad(20))
    assert abs(net.s[1, 1, 0] - s21) < 1e-12 and abs(net.s[1, 0, 1] - s12) < 1e-12, f"S {net.s[1]}"

    # Read the noise rows back, Rn scaled by R 50
    assert np.allclose(net.noise_freq.f, net.f, rtol=1e-12), f"noise frequencies {net.noise_freq.f}"
    assert np.allclose(net.nfmin_db, [1.2, 1.3, 1.4], atol=1e-9), f"NFmin {net.nfmin_db}"
    assert np.allclose(net.rn, [10.0, 12.5, 15.0], atol=1e-9), f"Rn {net.rn}"
    gamma = np.array([0.30, 0.35, 0.40]) * np.exp(1j * np.deg2rad([45, 50, 55]))
    assert np.allclose(net.g_opt, gamma, atol=1e-9), f"Gopt {net.g_opt}"

    # Check that scikit-rf reads the same file alike
    direct = skrf.Network(str(CASES / "noise_block.s2p"))
    assert np.allclose(direct.s, net.s) and np.allclose(direct.nfmin_db, net.nfmin_db), "scikit-rf differs"


def test_noise_block_from_last_frequency():
    # A noise block may restart at the last S frequency itself
    net = load_touchstone(CASES / "noise_same_start.s2p")
    assert np.allclose(net.f, [2.14e9], rtol=1e-12), f"frequencies {net.f}"
    assert np.allclose(net.noise_freq.f, [2.14e9, 2.18e9], rtol=1e-12), f"noise frequencies {net.noise_freq.f}"
    assert abs(net.nfmin_db[0] - 1.3) < 1e-9 and abs(net.rn[0] - 12.5) < 1e-9, f"NFmin {net.nfmin_db}, Rn {net.rn}"


@pytest.mark.parametrize("name, line, reason", [
    ("zero_frequency.s2p", 2, "not positive"),
    ("negative_frequency.s1p", 2, "not positive"),
    ("not_text.s2p", 3, "NUL byte"),
    ("not_utf8.s1p", 1, "not UTF-8"),
])
def test_touchstone_refusal_names_line(name, line, reason):
    with pytest.raises(ValueError, match=rf"{name}:{line}: .*{reason}"):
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
