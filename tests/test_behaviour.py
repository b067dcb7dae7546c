"""Behavioural model fit tests."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kaolna import behaviour, cubic, model
from kaolna.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"
BAND = np.linspace(2.11e9, 2.17e9, 7)


def recorded(name):
    ac = read_wrdata(CASES / "model_ss_hot" / name, complex_names=["zin", "gain"])
    return ac["frequency"], ac["zin"], 20.0 * np.log10(np.abs(ac["gain"]))


def test_series_rlc_round_trip():
    zin = behaviour.series_rlc(BAND, 47.0, 7.4e-9, 0.75e-12)
    r, l, c = behaviour.fit_series_rlc(BAND, zin)
    assert (r, l, c) == pytest.approx((47.0, 7.4e-9, 0.75e-12), rel=1e-9)


def test_series_rlc_fits_recorded_transistor_input():
    # Transistor Zin of code 3 at ss_hot, from a run of the model bench
    freqs, zin, _ = recorded("ac_c3.txt")
    r, l, c = behaviour.fit_series_rlc(freqs, zin)
    worst = np.max(np.abs(behaviour.series_rlc(freqs, r, l, c) - zin))
    print(f"R {r:.2f} ohm, L {l * 1e9:.3f} nH, C {c * 1e12:.4f} pF, worst {worst:.3f} ohm")
    assert worst < 0.5
    assert 5e-9 < l < 10e-9 and 0.5e-12 < c < 1.2e-12


def test_parallel_tank_is_refused():
    # Reactance falls across the band, which no series R-L-C with positive elements gives
    case = read_wrdata(CASES / "zin_parallel_tank.txt", complex_names=["zin"])
    with pytest.raises(ValueError, match="not a series resonator"):
        behaviour.fit_series_rlc(case["frequency"], case["zin"])


@pytest.mark.parametrize("zin, message", [
    (behaviour.series_rlc(BAND, -5.0, 7e-9, 0.8e-12), "not positive"),
    (behaviour.series_rlc(BAND[:2], 50.0, 7e-9, 0.8e-12), "three frequencies"),
])
def test_bad_input_is_refused(zin, message):
    with pytest.raises(ValueError, match=message):
        behaviour.fit_series_rlc(BAND[:len(zin)], zin)


def test_band_pass_round_trip():
    shape = 12.0 + behaviour.band_pass_db(BAND, 2.05e9, 5.0)
    f0, q, worst = behaviour.fit_band_pass(BAND, shape)
    assert f0 == pytest.approx(2.05e9, rel=1e-4) and q == pytest.approx(5.0, rel=1e-3) and worst < 1e-4


def test_band_pass_is_unity_at_reference():
    assert behaviour.band_pass_db([behaviour.FREF], 2.0e9, 3.0)[0] == pytest.approx(0.0, abs=1e-12)
    assert abs(behaviour.band_pass([2.2e9], 2.2e9, 3.0)[0]) == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["ac_c3.txt", "ac_c0.txt"])
def test_band_pass_follows_recorded_gain(name):
    # At ss_hot the tank sits below the band, so a constant gain misses by more than the 0.5 dB limit
    freqs, _, gain = recorded(name)
    f0, q, worst = behaviour.fit_band_pass(freqs, gain)
    flat = np.max(np.abs(gain - np.mean(gain)))
    print(f"{name}: centre {f0 / 1e6:.1f} MHz, Q {q:.2f}, worst {worst:.4f} dB, flat {flat:.3f} dB")
    assert worst < 0.05
    assert flat > 0.25 and np.ptp(gain) > 0.5


def test_gain_error_per_code():
    transistor = {code: np.full(7, 6.0 * code) for code in range(4)}
    model_db = {code: transistor[code] + (0.1 * code) * np.sin(np.arange(7)) for code in range(4)}
    errors = behaviour.gain_error_db(model_db, transistor)
    assert errors[0] == 0.0
    assert errors[3] == pytest.approx(0.3 * np.max(np.abs(np.sin(np.arange(7)))))


def test_gain_error_refuses_missing_code_and_grid():
    transistor = {code: np.zeros(7) for code in range(4)}
    with pytest.raises(ValueError, match="codes missing"):
        behaviour.gain_error_db({code: np.zeros(7) for code in range(3)}, transistor)
    with pytest.raises(ValueError, match="differ in shape"):
        behaviour.gain_error_db({code: np.zeros(6) for code in range(4)}, transistor)


@pytest.mark.parametrize("slope, good", [(3.0, True), (2.81, True), (3.19, True), (3.25, False),
                                         (2.7, False), (float("nan"), False)])
def test_slope_window(slope, good):
    if good:
        behaviour.check_slope(slope, 3)
    else:
        with pytest.raises(ValueError, match="IM3 slope"):
            behaviour.check_slope(slope, 3)


def params():
    return {code: {"a1": 1.2 * 2**code, "a3": -4.0 * 3**code, "im3_slope": 3.0, "f0": 2.1e9, "q": 4.0,
                   "r": 47.0, "l": 7.4e-9, "c": 0.75e-12} for code in range(4)}


def test_model_card_names_every_parameter():
    card = behaviour.model_card("lna", params(), 0.6, 0.6)
    for code in range(4):
        for row in ("a1", "a3", "f0", "q", "r", "l", "c"):
            assert f"+ {row}_{code}=" in card
    bad = params()
    bad[2]["a3"] = float("nan")
    with pytest.raises(ValueError, match="non-finite a3"):
        behaviour.model_card("lna", bad, 0.6, 0.6)


def test_mixer_load_taken_from_fixture():
    lines = model.mixer_load().splitlines()
    assert [line.split()[0] for line in lines] == ["XCmix", "XRmix"]


def test_verilog_a_model_against_its_formulas(tmp_path):
    # Compile the model, run it on an ideal load, and compare with the fit formulas
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    osdi = model.compile_model(tmp_path)
    values = params()
    card = behaviour.model_card("lna", values, 0.6, 0.6)
    levels = "\n".join(f"alterparam pavail_dbm={level}\nreset\ntran 5p 60n 0 10p\nwrdata tone_{index}.txt v(rfin) v(rfout)"
                       for index, level in enumerate((-40, -35), start=1))
    deck = f"""* model check
{card}
.param pavail_dbm=-40
.param amplitude={{sqrt(8*50*1e-3*10**(pavail_dbm/10))}}
Vtone1 src mid dc 0 ac 1 sin(0 {{amplitude}} 2.12G)
Vtone2 mid 0 dc 0 sin(0 {{amplitude}} 2.14G)
Rsrc src rfin 50
Vpin pin 0 1.2
Ven en 0 1.2
Nlna rfin rfout pin pin pin en 0 lna
Rload rfout 0 2k
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 7 2.11G 2.17G
let zin = v(rfin)/((v(src)-v(rfin))/50)
let gain = v(rfout)/v(rfin)
wrdata ac.txt zin gain
{levels}
alter ven dc=0
ac lin 7 2.11G 2.17G
let gain = v(rfout)/v(rfin)
wrdata standby.txt gain
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # Check the small-signal gain and input
    top = values[3]
    ac = read_wrdata(tmp_path / "ac.txt", complex_names=["zin", "gain"])
    expected = 20 * np.log10(top["a1"]) + behaviour.band_pass_db(ac["frequency"], top["f0"], top["q"])
    print(f"gain error {np.max(np.abs(20 * np.log10(np.abs(ac['gain'])) - expected)):.2e} dB")
    assert np.allclose(20 * np.log10(np.abs(ac["gain"])), expected, atol=1e-3)
    assert np.allclose(ac["zin"], behaviour.series_rlc(ac["frequency"], top["r"], top["l"], top["c"]), atol=1e-3)

    # Check the cubic term through the two-tone fit
    amps, fund, im3 = model.products(tmp_path, "tone", 2)
    a1, a3 = cubic.fit_a1_a3(amps, fund, im3)
    assert cubic.im3_slope(amps, im3) == pytest.approx(3.0, abs=0.02)
    assert abs(a1) == pytest.approx(top["a1"], rel=0.01) and abs(a3) == pytest.approx(abs(top["a3"]), rel=0.02)
    assert np.sign(a1) != np.sign(a3)

    # Check that standby holds rfout at vss
    standby = read_wrdata(tmp_path / "standby.txt", complex_names=["gain"])
    assert len(standby["gain"]) == 7 and np.all(np.abs(standby["gain"]) < 1e-9)
