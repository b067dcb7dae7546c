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

# A fourth-order circuit: series R-L-C input behind a tank band-pass
NETWORK = {"r": 46.0, "l": 9.8e-9, "c": 0.55e-12, "f0": 2.12e9, "q": 3.5}


def recorded(name):
    ac = read_wrdata(CASES / "model_ss_hot" / name, complex_names=["zin", "gain"])
    return ac["frequency"], ac["zin"], 20.0 * np.log10(np.abs(ac["gain"]))


def fourth_order(freqs, network=NETWORK, b1=5.0):
    return behaviour.series_rlc(freqs, network["r"], network["l"], network["c"]), b1 * behaviour.shape(freqs, network)


# Pins and grids

def test_pins_count_units():
    for units in behaviour.PATTERNS:
        gc2, gc1, gc0 = behaviour.pins(units)
        assert 1 + gc0 + 2 * gc1 + 4 * gc2 == units
    assert [behaviour.pins(units) for units in (8, 4, 2, 1)] == [(1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 0, 0)]
    assert {code: behaviour.pins(units) for code, units in behaviour.CODE_UNITS.items()} == {
        3: (1, 1, 1), 2: (0, 1, 1), 1: (0, 0, 1), 0: (0, 0, 0)}


@pytest.mark.parametrize("units", [0, 9, 2.0, True, "8", None])
def test_unknown_pattern_is_refused(units):
    with pytest.raises(ValueError, match="unknown pin pattern"):
        behaviour.pins(units)


def test_ac_commands_cover_exactly_the_grid():
    # ngspice's ac lin with two points runs only the first, so no command may ask for two
    for freqs in (model.FIT_FREQS, model.HELD_FREQS, behaviour.TONES, [1e9, 2e9, 2.5e9]):
        commands = model.ac_commands(freqs)
        covered = []
        for command in commands:
            _, _, count, start, stop = command.split()
            assert int(count) != 2, command
            covered += list(np.linspace(float(start), float(stop), int(count)))
        assert np.allclose(sorted(covered), sorted(freqs), rtol=1e-12), commands
    assert model.ac_commands(model.FIT_FREQS) == ["ac lin 41 1800000000 2600000000"]


def test_held_out_grid_of_the_bench_is_apart():
    behaviour.check_held_out(model.FIT_FREQS, model.HELD_FREQS)
    assert model.HELD_FREQS[0] == 1.921e9 and model.HELD_FREQS[-1] == 2.399e9 and len(model.HELD_FREQS) == 50


@pytest.mark.parametrize("held, message", [
    (np.append(model.HELD_FREQS, 2.14e9), "lie on the fitting grid"),
    (np.array([1.925e9, 2.0000000001e9]), "lie on the fitting grid"),
    (np.array([1.7e9, 2.0e9 + 5e6]), "outside the fitted span"),
    (np.array([]), "empty"),
    (np.array([np.nan, 2.005e9]), "non-finite"),
])
def test_overlapping_held_out_grid_is_refused(held, message):
    with pytest.raises(ValueError, match=message):
        behaviour.check_held_out(model.FIT_FREQS, held)


# Input network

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


def test_input_transfer_is_the_voltage_across_c():
    zin = behaviour.series_rlc(BAND, 46.0, 9.8e-9, 0.55e-12)
    across = 1.0 / (2j * np.pi * BAND * 0.55e-12 * zin)
    assert np.allclose(behaviour.input_transfer(BAND, 46.0, 9.8e-9, 0.55e-12), across, rtol=1e-12)


# Shape

def test_band_pass_is_unity_at_centre():
    assert abs(behaviour.band_pass([2.2e9], 2.2e9, 3.0)[0]) == pytest.approx(1.0)
    assert np.angle(behaviour.band_pass([2.2e9], 2.2e9, 3.0)[0]) == pytest.approx(0.0, abs=1e-12)


def test_fourth_order_response_is_fitted_and_reproduced():
    # Fit on the bench's grid, then compare on its held-out grid
    zin, gain = fourth_order(model.FIT_FREQS)
    fitted = behaviour.fit_network(model.FIT_FREQS, zin, gain)
    print(f"f0 {fitted['f0'] / 1e6:.4f} MHz, Q {fitted['q']:.5f}, shape within {fitted['shape_error_db']:.2e} dB")
    for key in NETWORK:
        assert fitted[key] == pytest.approx(NETWORK[key], rel=1e-6), key
    assert fitted["shape_error_db"] < 1e-6 and fitted["zin_error_ohm"] < 1e-9
    truth = behaviour.gain_db(model.HELD_FREQS, NETWORK, 5.0)
    assert np.max(np.abs(behaviour.gain_db(model.HELD_FREQS, fitted, 5.0) - truth)) < 1e-5


def test_second_order_misses_the_fourth_order_response():
    # A band-pass behind a flat input can't follow the input's low-pass off the band
    zin, gain = fourth_order(model.FIT_FREQS)
    flat = {"r": 1e-3, "l": 1e-15, "c": 1e-15}
    f0, q, worst = behaviour.fit_band_pass(model.FIT_FREQS, gain, flat["r"], flat["l"], flat["c"])
    print(f"second order: {f0 / 1e6:.1f} MHz, Q {q:.2f}, worst {worst:.3f} dB")
    assert worst > 0.5


@pytest.mark.parametrize("units", [8, 1])
def test_fit_follows_recorded_transistors_on_held_out_grid(units):
    # Transistor AC at tt from a run of the model bench, fitted on its grid and compared off it
    freqs, zin, gain = model.read_ac(CASES / "model_tt", f"ac_k{units}", model.FIT_FREQS)
    held, _, held_gain = model.read_ac(CASES / "model_tt", f"held_k{units}", model.HELD_FREQS)
    fitted = behaviour.fit_network(freqs, zin, gain)
    b1 = np.mean(np.abs(model.at_tones(freqs, gain))) / np.mean(np.abs(behaviour.shape(behaviour.TONES, fitted)))
    error = np.max(np.abs(behaviour.gain_db(held, fitted, b1) - 20 * np.log10(np.abs(held_gain))))
    print(f"{units} units: shape within {fitted['shape_error_db']:.3f} dB on the grid, {error:.3f} dB held out")
    assert error < 0.2 and fitted["zin_error_ohm"] < 5.0


def test_garbled_records_are_refused(tmp_path):
    with pytest.raises(ValueError, match="non-numeric"):
        read_wrdata(CASES / "model_garbled.txt", complex_names=["zin", "gain"])

    # Held-out records with an empty run, a point short, and off the grid
    for index in (1, 2, 3):
        shutil.copy(CASES / "model_tt" / f"held_k8_{index}.txt", tmp_path)
    lines = (tmp_path / "held_k8_2.txt").read_text().splitlines()
    (tmp_path / "held_k8_2.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="AC ran at 49 frequencies"):
        model.read_ac(tmp_path, "held_k8", model.HELD_FREQS)
    (tmp_path / "held_k8_2.txt").write_text(lines[0] + "\n")
    with pytest.raises(ValueError, match="no data rows"):
        model.read_ac(tmp_path, "held_k8", model.HELD_FREQS)
    with pytest.raises(ValueError, match="off its grid at .'1921 MHz'"):
        model.read_ac(CASES / "model_tt", "held_k8", np.where(model.HELD_FREQS == 1.921e9, 1.922e9, model.HELD_FREQS))


@pytest.mark.parametrize("change, message", [
    (lambda f, z, g: (f, z, np.where(np.arange(len(g)) == 3, np.nan, g)), "non-finite"),
    (lambda f, z, g: (f[::-1], z, g), "positive and increasing"),
    (lambda f, z, g: (f, z[:-1], g), "counts differ"),
    (lambda f, z, g: (f + 5e6, z, g), "no point at the tone"),
    (lambda f, z, g: (f, z, g * (np.arange(len(g)) != 7)), "zero gain"),
])
def test_garbled_fit_inputs_fail(change, message):
    freqs, zin, gain = change(model.FIT_FREQS, *fourth_order(model.FIT_FREQS))
    with pytest.raises(ValueError, match=message):
        behaviour.fit_network(freqs, zin, gain)


# Drive coefficients

@pytest.mark.parametrize("alpha1, alpha3", [(14.6, -1034.0), (-1.9, 11.1), (14.6, 1034.0), (-7.1, -154.0)])
def test_drive_reproduces_alpha_with_signs(alpha1, alpha3):
    # Expanding patterns, where alpha3 has the sign of alpha1, keep that relation, and b1 stays positive
    b1, b3 = behaviour.drive_coefficients(NETWORK, alpha1, alpha3, (-40.0, -35.0))
    got = behaviour.replay_alphas(NETWORK, b1, b3, (-40.0, -35.0))
    print(f"alpha1 {alpha1}, alpha3 {alpha3}: b1 {b1:.5g}, b3 {b3:.5g}, replay {got}")
    assert np.abs(got) == pytest.approx((abs(alpha1), abs(alpha3)), rel=1e-9)
    assert np.sign(got[1] / got[0]) == np.sign(alpha3 / alpha1)
    assert np.sign(b3) == np.sign(alpha3 / alpha1)
    scale = np.mean(np.abs(behaviour.shape(behaviour.TONES, NETWORK)))
    assert b1 > 0 and b1 == pytest.approx(abs(alpha1) / scale, rel=1e-3)


@pytest.mark.parametrize("alpha1, alpha3", [(0.0, -10.0), (5.0, 0.0), (float("nan"), -10.0), (5.0, float("inf"))])
def test_drive_refuses_bad_alpha(alpha1, alpha3):
    with pytest.raises(ValueError, match="finite and non-zero"):
        behaviour.drive_coefficients(NETWORK, alpha1, alpha3, (-40.0, -35.0))


def test_referred_gain_keeps_inversion():
    shape = behaviour.shape(behaviour.TONES, NETWORK)
    plain = behaviour.referred_gain(*(5.0 * shape))
    inverted = behaviour.referred_gain(*(-5.0 * shape))
    assert plain == pytest.approx(-inverted, rel=1e-9)
    assert abs(plain) == pytest.approx(5.0 * np.mean(np.abs(shape)), rel=1e-6)
    with pytest.raises(ValueError, match="non-zero"):
        behaviour.referred_gain(0.0, 1.0)


# Interpolation of alpha3 by leg current

THERMOMETER = {8: -1000.0, 4: -160.0, 2: -40.0, 1: 12.0}


@pytest.mark.parametrize("units, expected", [
    (3, -100.0), (5, -370.0), (6, -580.0), (7, -790.0), (8, -1000.0), (2, -40.0),
])
def test_alpha3_interpolation_known_values(units, expected):
    assert behaviour.interpolate_alpha3(units, THERMOMETER) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("low, high", [(-100.0, -500.0), (-500.0, -100.0), (30.0, -30.0)])
def test_alpha3_interpolation_between_unequal_neighbours(low, high):
    known = {4: low, 8: high}
    values = [behaviour.interpolate_alpha3(units, known) for units in (4, 5, 6, 7, 8)]
    assert values == pytest.approx(list(np.linspace(low, high, 5)), rel=1e-12)
    assert np.all(np.diff(values) * np.sign(high - low) > 0)


def test_pattern_alpha3_follows_each_alpha1_sign():
    # A code whose reading turned both signs gives the same compression, and the pattern keeps its own sign
    codes = {8: (14.6, -1000.0), 4: (7.1, -160.0), 2: (3.7, -40.0), 1: (1.9, -12.0)}
    turned = codes | {4: (-7.1, 160.0), 1: (-1.9, 12.0)}
    for table in (codes, turned):
        assert behaviour.pattern_alpha3(6, 10.6, table) == pytest.approx(-580.0, rel=1e-12)
        assert behaviour.pattern_alpha3(6, -10.6, table) == pytest.approx(580.0, rel=1e-12)
        assert behaviour.pattern_alpha3(3, 5.4, table) == pytest.approx(-100.0, rel=1e-12)
    expanding = codes | {8: (14.6, 1000.0), 4: (7.1, 160.0)}
    assert behaviour.pattern_alpha3(6, 10.6, expanding) == pytest.approx(580.0, rel=1e-12)
    with pytest.raises(ValueError, match="finite and non-zero"):
        behaviour.pattern_alpha3(6, 0.0, codes)


@pytest.mark.parametrize("known, units, message", [
    ({4: -1.0, 2: -2.0}, 6, "both sides"),
    ({8: -1.0, 4: float("nan")}, 6, "non-finite"),
    ({8: -1.0, 4: -2.0}, 9, "unknown pin pattern"),
])
def test_alpha3_interpolation_refuses(known, units, message):
    with pytest.raises(ValueError, match=message):
        behaviour.interpolate_alpha3(units, known)


# Comparison, slope and card

def test_gain_error_per_pattern():
    transistor = {units: np.full(7, 3.0 * units) for units in behaviour.PATTERNS}
    model_db = {units: transistor[units] + (0.01 * units) * np.sin(np.arange(7)) for units in behaviour.PATTERNS}
    errors = behaviour.gain_error_db(model_db, transistor)
    worst = int(np.argmax(np.abs(np.sin(np.arange(7)))))
    assert errors[8] == pytest.approx((0.08 * np.max(np.abs(np.sin(np.arange(7)))), worst))
    assert errors[1][0] == pytest.approx(0.01 * np.abs(np.sin(worst)))


def test_gain_error_refuses_missing_pattern_and_grid():
    transistor = {units: np.zeros(7) for units in behaviour.PATTERNS}
    with pytest.raises(ValueError, match="patterns missing"):
        behaviour.gain_error_db({units: np.zeros(7) for units in (8, 4, 2, 1)}, transistor)
    with pytest.raises(ValueError, match="differ in shape"):
        behaviour.gain_error_db({units: np.zeros(6) for units in behaviour.PATTERNS}, transistor)
    with pytest.raises(ValueError, match="non-finite"):
        behaviour.gain_error_db({units: np.full(7, np.nan) for units in behaviour.PATTERNS}, transistor)


@pytest.mark.parametrize("slope, good", [(3.0, True), (2.81, True), (3.19, True), (3.25, False),
                                         (2.7, False), (float("nan"), False)])
def test_slope_window(slope, good):
    if good:
        behaviour.check_slope(slope, 3)
    else:
        with pytest.raises(ValueError, match="IM3 slope"):
            behaviour.check_slope(slope, 3)


def params():
    """A distinct parameter set for every pattern, so that a decoding slip shows."""
    found = {}
    for units in behaviour.PATTERNS:
        found[units] = dict(r=40.0 + units, l=(9.0 + 0.2 * units) * 1e-9, c=(0.5 + 0.01 * units) * 1e-12,
                            f0=(2.0 + 0.03 * units) * 1e9, q=2.5 + 0.25 * units, b1=0.5 * units * (-1) ** units,
                            b3=-0.2 * units**2 * (-1) ** units, alpha1=None, alpha3=None, im3_slope=None,
                            source="test")
    return found


def test_model_card_names_every_parameter():
    card = behaviour.model_card("lna", params(), 0.6, 0.6)
    for units in behaviour.PATTERNS:
        for row in behaviour.CARD_ROWS:
            assert f"+ {row}_{units}=" in card
    bad = params()
    bad[6]["b3"] = float("nan")
    with pytest.raises(ValueError, match="non-finite b3"):
        behaviour.model_card("lna", bad, 0.6, 0.6)
    short = params()
    del short[3]
    with pytest.raises(ValueError, match="patterns missing"):
        behaviour.model_card("lna", short, 0.6, 0.6)


def test_mixer_load_taken_from_fixture():
    lines = model.mixer_load().splitlines()
    assert [line.split()[0] for line in lines] == ["XCmix", "XRmix"]


# The Verilog-A model against its formulas

def _model_deck(osdi, card, two_tone):
    """Every pattern through its pins: AC over the held-out grid, two tones where asked, and standby last."""
    body = []
    for units in behaviour.PATTERNS:
        gc2, gc1, gc0 = behaviour.pins(units)
        body += [f"alterparam high0={gc0}", f"alterparam high1={gc1}", f"alterparam high2={gc2}", "reset"]
        for index, command in enumerate(model.ac_commands(model.HELD_FREQS), start=1):
            body += [command, "let zin = v(rfin)/((v(src)-v(rfin))/50)", "let gain = v(rfout)/v(rfin)",
                     f"wrdata ac_k{units}_{index}.txt zin gain"]
        for index, level in enumerate(two_tone.get(units, ()), start=1):
            body += [f"alterparam pavail_dbm={level}", "reset", model.MODEL_TRAN,
                     f"wrdata tone_k{units}_{index}.txt v(rfin) v(rfout)"]
    body += ["alterparam enable=0", "reset", "ac lin 7 2.11G 2.17G", "let gain = v(rfout)/v(rfin)",
             "wrdata standby.txt gain"]
    return f"""* model check
{card}
.param pavail_dbm=-40 high0=0 high1=0 high2=0 enable=1
.param amplitude={{sqrt(8*50*1e-3*10**(pavail_dbm/10))}}
Vtone1 src mid dc 0 ac 1 sin(0 {{amplitude}} {behaviour.TONES[0]:g})
Vtone2 mid 0 dc 0 sin(0 {{amplitude}} {behaviour.TONES[1]:g})
Rsrc src rfin 50
Vgc0 gc0 0 {{1.2*high0}}
Vgc1 gc1 0 {{1.2*high1}}
Vgc2 gc2 0 {{1.2*high2}}
Ven en 0 {{1.2*enable}}
Nlna rfin rfout gc0 gc1 gc2 en 0 lna
Rload rfout 0 2k
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
option numdgt=9
{chr(10).join(body)}
.endc
.end
"""


def test_verilog_a_model_against_its_formulas(tmp_path):
    # Compile the model and give every pattern its own parameters
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    osdi = model.compile_model(tmp_path)
    values = params()

    # Set two patterns from alpha1 and alpha3, one compressing and one expanding
    targets = {8: (14.6, -1034.0), 5: (-8.8, -370.0)}
    levels = {8: (-40, -35), 5: (-40, -35)}
    for units, (alpha1, alpha3) in targets.items():
        values[units]["b1"], values[units]["b3"] = behaviour.drive_coefficients(values[units], alpha1, alpha3,
                                                                                levels[units])
    card = behaviour.model_card("lna", values, 0.6, 0.6)

    # Run every pattern
    (tmp_path / "check.sp").write_text(_model_deck(osdi, card, levels))
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # Check each pattern's small-signal gain and input against its own formulas
    for units in behaviour.PATTERNS:
        row = values[units]
        freqs, zin, gain = model.read_ac(tmp_path, f"ac_k{units}", model.HELD_FREQS)
        error = np.max(np.abs(20 * np.log10(np.abs(gain)) - behaviour.gain_db(freqs, row, row["b1"])))
        print(f"{units} units: gain error {error:.2e} dB")
        assert error < 1e-3, f"{units} units"
        assert np.allclose(zin, behaviour.series_rlc(freqs, row["r"], row["l"], row["c"]), atol=1e-3), f"{units} units"

    # Check alpha1 and alpha3 through the two-tone fit, alpha3's sign against alpha1's
    for units, (alpha1, alpha3) in targets.items():
        amps, fund, im3 = model.products(tmp_path, f"tone_k{units}", 2)
        got = cubic.fit_a1_a3(amps, fund, im3)
        print(f"{units} units: alpha1 {got[0]:.5g} and alpha3 {got[1]:.5g} against {alpha1} and {alpha3}")
        assert cubic.im3_slope(amps, im3) == pytest.approx(3.0, abs=0.02)
        assert abs(got[0]) == pytest.approx(abs(alpha1), rel=1e-3) and abs(got[1]) == pytest.approx(abs(alpha3), rel=1e-3)
        assert np.sign(got[1] / got[0]) == np.sign(alpha3 / alpha1)

    # Check that standby holds rfout at vss
    standby = read_wrdata(tmp_path / "standby.txt", complex_names=["gain"])
    assert len(standby["gain"]) == 7 and np.all(np.abs(standby["gain"]) < 1e-9)
