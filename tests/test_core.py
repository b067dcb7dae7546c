"""Drawn-core bench tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from kaolna import post_bias_mirror, post_input, post_steer_step
from kaolna.core import (BAND_HZ, check_band, line_faults, m1_faults, mirror_error_pct, read_point, s11_db,
                         tank_steps_db)

CASES = Path(__file__).parent / "cases"
MACRO = CASES / "macro_coils.spice"
STEP_8421 = 20 * np.log10(2)


# Operating-point records

def test_read_point():
    point = read_point(CASES / "input_tt" / "op.txt", ["v(src)", "v(casc)", "i_ls"])
    assert point == {"v(src)": 7.664957553e-03, "v(casc)": 4.705764515e-01, "i_ls": 6.000570017e-03}


@pytest.mark.parametrize("folder, names", [
    ("input_tt", ["v(src)", "v(gl0)"]),
    ("absent", ["v(src)"]),
])
def test_read_point_refuses(folder, names):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_point(CASES / folder / "op.txt", names)


def test_read_point_refuses_two_rows():
    with pytest.raises(ValueError, match="one row"):
        read_point(CASES / "op_two_rows.txt", ["v(xdut.src)"])


# Band

def test_band():
    check_band(BAND_HZ)
    check_band([2.11e9, 2.12e9, 2.13e9, 2.14e9, 2.15e9, 2.16e9, 2.1699999999e9])
    assert BAND_HZ[0] == 2.11e9 and BAND_HZ[-1] == pytest.approx(2.17e9)


@pytest.mark.parametrize("frequency", [BAND_HZ[:-1], BAND_HZ[::-1], BAND_HZ + 0.5e6, BAND_HZ / 1e9, []])
def test_band_refused(frequency):
    with pytest.raises(ValueError):
        check_band(frequency)


# M1 at its design point

@pytest.mark.parametrize("current, bad", [
    (6.0e-3, False), (5.45e-3, False), (5.35e-3, True), (6.55e-3, False), (6.65e-3, True),
    (3.0e-3, True), (12.0e-3, True), (-6.0e-3, True),
])
def test_m1_current(current, bad):
    found = m1_faults(current, current, 0.3)
    assert bool(found) == bad, f"{current}: {found}"


@pytest.mark.parametrize("branch, bad", [(6.0e-3, False), (6.05e-3, False), (5.95e-3, False),
                                         (6.12e-3, True), (5.88e-3, True), (0.0, True), (-6.0e-3, True)])
def test_m1_coil_agreement(branch, bad):
    found = m1_faults(6.0e-3, branch, 0.3)
    assert bool(found) == bad, f"{branch}: {found}"


def test_m1_casc_and_undecided():
    assert m1_faults(6.0e-3, 6.0e-3, 0.26) == []
    assert m1_faults(6.0e-3, 6.0e-3, 0.24) != []
    for values in ((float("nan"), 6.0e-3, 0.3), (6.0e-3, float("nan"), 0.3), (6.0e-3, 6.0e-3, float("nan"))):
        assert m1_faults(*values) != []


# Gate lines

def levels(on, vdd=1.2):
    # on holds (leg 1, leg 2, leg 4)
    record = {}
    for index, state in enumerate(on):
        record[f"v(gl{index})"] = state * vdd
        record[f"v(gd{index})"] = (1 - state) * vdd
    return record


@pytest.mark.parametrize("code, on", [(3, (1, 1, 1)), (2, (1, 1, 0)), (1, (1, 0, 0)), (0, (0, 0, 0))])
def test_lines_of_each_code(code, on):
    assert line_faults(levels(on), code, 1.2) == []
    assert line_faults(levels(on, 1.08), code, 1.08) == []


def test_lines_off_their_code():
    assert line_faults(levels((1, 1, 1)), 2, 1.2) != []
    assert line_faults(levels((0, 1, 1)), 2, 1.2) != [], "legs in the wrong order"
    record = levels((1, 1, 0))
    record["v(gl0)"], record["v(gd0)"] = record["v(gd0)"], record["v(gl0)"]
    assert line_faults(record, 2, 1.2) != []
    record = levels((1, 1, 0))
    record["v(gl1)"] = 1.19
    assert line_faults(record, 2, 1.2) == []
    record["v(gl1)"] = 1.185
    assert line_faults(record, 2, 1.2) != []
    record["v(gl1)"] = float("nan")
    assert line_faults(record, 2, 1.2) != []


# S11

def test_s11_db():
    assert np.allclose(s11_db([0.1, 0.05j, -0.2 + 0.0j]), [-20.0, -26.0206, -13.9794], atol=1e-4)


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [0.1, 0.0]])
def test_s11_db_refused(values):
    with pytest.raises(ValueError):
        s11_db(values)


# Steps of the tank current

def test_steps_binary():
    current = {3: [8e-3, 8e-3j], 2: [4e-3, -4e-3], 1: [2e-3j, 2e-3], 0: [1e-3, 1e-3]}
    assert np.allclose(tank_steps_db(current), STEP_8421)


def test_steps_order():
    # Unequal steps, so a swapped pair of codes or rows shows
    current = {3: [9e-3], 2: [3e-3], 1: [2e-3], 0: [0.5e-3]}
    want = 20 * np.log10([[3.0], [1.5], [4.0]])
    assert np.allclose(tank_steps_db(current), want), f"{tank_steps_db(current)}"
    reversed_current = {code: current[3 - code] for code in current}
    assert np.allclose(tank_steps_db(reversed_current), -want[::-1])


@pytest.mark.parametrize("current", [
    {3: [8e-3], 2: [4e-3], 1: [2e-3]},
    {3: [8e-3], 2: [4e-3], 1: [2e-3], 0: [0.0]},
    {3: [8e-3], 2: [np.nan], 1: [2e-3], 0: [1e-3]},
    {3: [8e-3], 2: [4e-3], 1: [2e-3], 0: []},
    {3: [8e-3], 2: [4e-3], 1: [2e-3], 0: [1e-3], 4: [16e-3]},
])
def test_steps_refused(current):
    with pytest.raises(ValueError):
        tank_steps_db(current)


# Mirror error

@pytest.mark.parametrize("current, want", [
    (6.0e-3, 0.0), (6.3e-3, 5.0), (5.7e-3, 5.0), (6.6e-3, 10.0), (12.0e-3, 100.0), (3.0e-3, 50.0),
])
def test_mirror_error(current, want):
    assert mirror_error_pct(current) == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("current", [-6.0e-3, 0.0, float("nan"), float("inf")])
def test_mirror_error_refused(current):
    with pytest.raises(ValueError):
        mirror_error_pct(current)


# Post scripts on recorded runs

@pytest.fixture
def run_in(monkeypatch):
    def setup(folder, vdd=1.2):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
        monkeypatch.setattr("kaolna.opcheck.MACRO", MACRO)
    return setup


def figures(out):
    return [line for line in out.splitlines() if " = " in line]


def test_post_input(run_in, capsys):
    run_in(CASES / "input_tt")
    post_input.main()
    lines = figures(capsys.readouterr().out)
    values = [float(line.split("=")[1]) for line in lines]
    assert all(line.startswith("s11_db = ") for line in lines) and len(values) == 7, lines
    assert values[0] == pytest.approx(-25.7047, abs=1e-3) and values[4] == pytest.approx(-30.0996, abs=1e-3)


@pytest.mark.parametrize("folder, error", [
    ("input_m1_off", SystemExit), ("input_no_s11", FileNotFoundError), ("input_garbled_s11", ValueError),
    ("input_off_band", ValueError),
])
def test_post_input_refuses(run_in, capsys, folder, error):
    run_in(CASES / folder)
    with pytest.raises(error) as stop:
        post_input.main()
    if error is SystemExit:
        assert stop.value.code not in (None, 0)
    assert figures(capsys.readouterr().out) == []


def test_post_steer_step(run_in, capsys):
    run_in(CASES / "steer_tt")
    post_steer_step.main()
    lines = figures(capsys.readouterr().out)
    values = np.array([float(line.split("=")[1]) for line in lines])
    assert all(line.startswith("step_db = ") for line in lines) and len(values) == 21, lines
    assert values[0] == pytest.approx(6.4271, abs=1e-3) and values[7] == pytest.approx(5.8281, abs=1e-3)
    assert np.all((values > 5.8) & (values < 6.45))


@pytest.mark.parametrize("missing", ["op_c1.txt", "tank_c0.txt"])
def test_post_steer_step_missing_file(run_in, capsys, tmp_path, missing):
    shutil.copytree(CASES / "steer_tt", tmp_path / "run")
    (tmp_path / "run" / missing).unlink()
    run_in(tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        post_steer_step.main()
    assert figures(capsys.readouterr().out) == []


def test_post_steer_step_wrong_supply(run_in, capsys):
    # The gate lines sit at 1.2 V, so a run said to be at 1.08 V fails the line check
    run_in(CASES / "steer_tt", vdd=1.08)
    with pytest.raises(SystemExit):
        post_steer_step.main()
    assert figures(capsys.readouterr().out) == []


def test_post_bias_mirror(run_in, capsys):
    run_in(CASES / "bias_tt")
    post_bias_mirror.main()
    lines = figures(capsys.readouterr().out)
    assert lines[0] == "mirror_error_pct = 0.668631", lines
    assert lines[1] == "i_m1_ma = 6.04012" and lines[2].startswith("casc_v = 0.539"), lines
    assert lines[3] == "replica_margin_mv = 178.971", lines


@pytest.mark.parametrize("case, reason", [
    # Replica cascode 40 mV above its Vdsat, under the 50 mV it must keep
    ("bias_replica_triode", "replica cascode 40.0 mV"),
    ("bias_compliance", "ibias pin 1.050 V"),
    # Mcg1 30 mV above its Vdsat in an otherwise good record
    ("bias_loop_triode", "Mcg1 sits 30 mV above its Vdsat"),
])
def test_post_bias_mirror_refuses(run_in, capsys, case, reason):
    run_in(CASES / case)
    with pytest.raises(SystemExit) as stop:
        post_bias_mirror.main()
    assert reason in str(stop.value.code)
    assert figures(capsys.readouterr().out) == []


def test_post_bias_mirror_missing_loop_record(run_in, capsys, tmp_path):
    shutil.copytree(CASES / "bias_tt", tmp_path / "run")
    (tmp_path / "run" / "bias_op.txt").unlink()
    run_in(tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        post_bias_mirror.main()
    assert figures(capsys.readouterr().out) == []


def test_post_bias_mirror_missing_record(run_in, capsys, tmp_path):
    run_in(tmp_path)
    with pytest.raises(FileNotFoundError):
        post_bias_mirror.main()
    assert figures(capsys.readouterr().out) == []
