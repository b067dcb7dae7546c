"""Gain step tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from kaolna import fine, post_gain
from kaolna.steps import check_code, code_of_pins, pins, range_db, steps_db, worst, worst_step_error_db

CASES = Path(__file__).parent / "cases"
GAINS = {0: np.array([0.0, 1.0]), 1: np.array([6.0, 7.5]), 2: np.array([12.5, 13.0]), 3: np.array([18.0, 19.0])}


def test_steps_order():
    steps = steps_db(GAINS)
    want = [[5.5, 6.0], [6.5, 5.5], [6.0, 6.5]]
    assert np.allclose(steps, want), f"steps {steps}"
    assert np.allclose(range_db(GAINS), [18.0, 18.0])


def test_steps_reversed_codes():
    reversed_gains = {code: GAINS[3 - code] for code in GAINS}
    steps = steps_db(reversed_gains)
    assert np.all(steps < 0), f"steps {steps}"
    assert np.allclose(range_db(reversed_gains), [-18.0, -18.0])


def test_missing_code():
    with pytest.raises(ValueError):
        steps_db({0: [0.0], 1: [6.0], 3: [18.0]})


def test_worst_step_error():
    assert worst_step_error_db(steps_db(GAINS)) == pytest.approx(0.52)
    assert worst_step_error_db([[6.02, 4.0], [7.0, 6.0]]) == pytest.approx(2.02)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0, 0.5], [0.5, 2.0, 3.0, 1.0]])
def test_worst_both_orders(values):
    low, low_at = worst(values, "min")
    high, high_at = worst(values, "max")
    assert (low, high) == (0.5, 3.0), f"{low} {high}"
    assert values[low_at] == 0.5 and values[high_at] == 3.0, f"{low_at} {high_at}"


def test_worst_2d_and_bad_input():
    assert worst([[1.0, 5.0], [0.0, 2.0]], "max") == (5.0, (0, 1))
    for values, kind in (([], "min"), ([1.0, np.nan], "min"), ([1.0], "mean")):
        with pytest.raises(ValueError):
            worst(values, kind)


# Unknown codes, R20

UNKNOWN = [4, -1, 7, 2.5, 3.0, "3", True, None]


@pytest.mark.parametrize("code", UNKNOWN)
def test_unknown_code_refused(code):
    with pytest.raises(ValueError, match="unknown gain code"):
        check_code(code)
    with pytest.raises(ValueError, match="unknown gain code"):
        pins(code)


@pytest.mark.parametrize("code", [4, -1, 2.5, "3"])
def test_steps_refuse_an_extra_code(code):
    # Four good codes and one more: the extra one must not be ignored
    gains = dict(GAINS)
    gains[code] = np.array([30.0, 31.0])
    with pytest.raises(ValueError, match="unknown gain code"):
        steps_db(gains)
    with pytest.raises(ValueError, match="unknown gain code"):
        range_db(gains)


def test_steps_refuse_a_replaced_code():
    gains = {0: GAINS[0], 1: GAINS[1], 2: GAINS[2], 4: GAINS[3]}
    with pytest.raises(ValueError):
        steps_db(gains)


def test_numpy_codes_accepted():
    gains = {np.int64(code): value for code, value in GAINS.items()}
    assert np.allclose(steps_db(gains), [[5.5, 6.0], [6.5, 5.5], [6.0, 6.5]])
    assert check_code(np.int32(2)) == 2


def test_thermometer_pins():
    assert [pins(code) for code in (3, 2, 1, 0)] == [(1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 0, 0)]
    for code in (0, 1, 2, 3):
        assert code_of_pins(*pins(code)) == code


@pytest.mark.parametrize("pattern", [(1, 0, 0), (0, 1, 0), (1, 1, 0), (1, 0, 1), (0, 0, 2), (0, 0, -1)])
def test_other_pin_patterns_refused(pattern):
    with pytest.raises(ValueError):
        code_of_pins(*pattern)


# Fine gain over the eight pin patterns

IDEAL = {units: 20 * np.log10(units / 8) + np.array([19.0, 19.5]) for units in fine.UNITS}


def with_offset(units, offset):
    gains = {key: value.copy() for key, value in IDEAL.items()}
    gains[units] = gains[units] + offset
    return gains


def test_units_of_pins():
    assert [fine.units_of_pins(*pins(code)) for code in (3, 2, 1, 0)] == [8, 4, 2, 1]
    assert [fine.units_of_pins(*pattern) for pattern in ((0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 0))] == [3, 5, 6, 7]
    for units in fine.UNITS:
        assert fine.units_of_pins(*fine.pins_of_units(units)) == units
    assert {fine.CODE_UNITS[code] for code in (0, 1, 2, 3)} == {1, 2, 4, 8}


@pytest.mark.parametrize("pattern", [(0, 0, 2), (0, -1, 0), (True, 0, 0), (0.5, 0, 0), ("1", 0, 0)])
def test_units_of_pins_refused(pattern):
    with pytest.raises(ValueError):
        fine.units_of_pins(*pattern)


def test_units_of_levels():
    assert fine.units_of_levels(1.2, 0.0, 1.2, 1.199) == 6
    assert fine.units_of_levels(0.0, 0.0, 0.0, 1.08) == 1
    for levels in ((0.6, 0.0, 0.0), (0.0, np.nan, 0.0)):
        with pytest.raises(ValueError):
            fine.units_of_levels(*levels, 1.2)
    with pytest.raises(ValueError):
        fine.units_of_levels(1.2, 1.2, 1.2, 0.0)


def test_ideal_ladder():
    assert np.allclose(fine.error_db(IDEAL), 0.0, atol=1e-12)
    assert np.allclose(fine.rise_db(IDEAL), 20 * np.log10(8 / 7))
    rises = np.diff(fine.ladder(IDEAL), axis=0)[:, 0]
    assert np.allclose(rises, [20 * np.log10((k + 1) / k) for k in range(1, 8)])


@pytest.mark.parametrize("units", fine.UNITS[:-1])
@pytest.mark.parametrize("offset", [0.7, -0.7])
@pytest.mark.parametrize("order", [1, -1])
def test_one_pattern_offset(units, offset, order):
    gains = with_offset(units, offset)
    gains = {key: gains[key] for key in list(gains)[::order]}
    assert np.allclose(fine.error_db(gains), 0.7)
    found, _, deviation = fine.worst_pattern(gains)
    assert (found, deviation) == (units, pytest.approx(offset)), f"{found} {deviation}"


def test_top_pattern_offset_moves_every_other():
    # The top gain is the reference, so an offset on it shows in every other pattern
    gains = with_offset(8, 0.4)
    assert np.allclose(fine.error_db(gains), 0.4)
    assert np.allclose(fine.deviation_db(gains)[:-1], -0.4)


def test_non_monotonic_ladder():
    gains = with_offset(5, 4.0)
    assert np.all(fine.rise_db(gains) < 0), fine.rise_db(gains)
    gains = {units: IDEAL[9 - units] for units in fine.UNITS}
    assert np.all(fine.rise_db(gains) < 0)


def test_missing_pattern():
    gains = dict(IDEAL)
    del gains[6]
    with pytest.raises(ValueError, match="patterns missing"):
        fine.error_db(gains)
    with pytest.raises(ValueError, match="patterns missing"):
        fine.rise_db(gains)


@pytest.mark.parametrize("change", [
    {9: [1.0, 2.0]}, {0: [1.0, 2.0]}, {8.5: [1.0, 2.0]}, {"8": [1.0, 2.0]},
    {3: [1.0, np.nan]}, {3: [1.0]}, {3: []}, {3: [[1.0, 2.0]]}, {3: ["a", "b"]}, {3: None},
])
def test_garbled_ladder(change):
    gains = dict(IDEAL)
    gains.update(change)
    with pytest.raises(ValueError):
        fine.error_db(gains)
    with pytest.raises(ValueError):
        fine.rise_db(gains)


# Gain bench post script on a recorded run at tt

@pytest.fixture
def gain_run(monkeypatch, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "fine_tt", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr("kaolna.opcheck.MACRO", CASES / "fine_coils.spice")
    return folder


def printed(out):
    found = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_post_gain(gain_run, capsys):
    post_gain.main()
    found = printed(capsys.readouterr().out)
    assert {name: len(values) for name, values in found.items()} == {
        "gain_top_db": 7, "step_db": 21, "range_db": 7, "fine_error_db": 7, "fine_rise_db": 7}
    assert found["gain_top_db"][0] == pytest.approx(19.5316, abs=1e-3)
    assert found["fine_error_db"][0] == pytest.approx(0.3062, abs=1e-3)
    assert found["fine_rise_db"][0] == pytest.approx(1.3166, abs=1e-3)


def test_post_gain_wrong_pins(gain_run, capsys):
    # The record of 5 units with gc0 high as well reads as 6 units
    path = gain_run / "op_k5.txt"
    names, values = path.read_text().split("\n")[:2]
    values = values.split()
    values[names.split().index("v(gc0)")] = values[names.split().index("v(gc2)")]
    path.write_text(names + "\n" + " ".join(values) + "\n")
    with pytest.raises(SystemExit, match="6 units to the tank, not 5"):
        post_gain.main()
    assert printed(capsys.readouterr().out) == {}


@pytest.mark.parametrize("missing", ["gain_k6.txt", "op_k3.txt", "gain_c0.txt"])
def test_post_gain_missing_pattern(gain_run, capsys, missing):
    (gain_run / missing).unlink()
    with pytest.raises(FileNotFoundError):
        post_gain.main()
    assert printed(capsys.readouterr().out) == {}


def test_post_gain_band_point_missing(gain_run, capsys):
    path = gain_run / "gain_k7.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if "2.140000000e+09" not in line))
    with pytest.raises(SystemExit, match="gain_k7.txt: sweep is not 2110 to 2170 MHz"):
        post_gain.main()
    assert printed(capsys.readouterr().out) == {}
