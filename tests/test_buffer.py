"""Output buffer bench tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kaolna import post_buffer
from kaolna.post_buffer import loss_db, measure, op_faults

CASES = Path(__file__).parent / "cases"
HALF_DB = 20 * math.log10(2)


def figures(text):
    return [line for line in text.splitlines() if " = " in line]


def point(current=3.0e-3, level=0.6):
    return {"i_follower": current, "v(rfout)": level}


def run(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def write_op(folder, current, level):
    names = ["vdd", "v(vdd)", "v(out)", "v(vbn)", "v(rfout)", "i_follower"]
    values = [1.2, 1.2, 1.2, 0.445, level, current]
    (folder / "op.txt").write_text(" ".join(names) + "\n" + " ".join(f"{value:.9e}" for value in values) + "\n")


# Loss from a ratio

def test_loss_of_known_ratios():
    assert loss_db([0.5], [1.0]) == pytest.approx([HALF_DB])
    assert loss_db([0.3 + 0.4j, 1j], [1.0, 2.0]) == pytest.approx([HALF_DB, HALF_DB])
    assert loss_db([1.0], [1.0]) == pytest.approx([0.0])


@pytest.mark.parametrize("rfout, out", [
    ([], []),
    ([0.5, 0.5], [1.0]),
    ([0.0], [1.0]),
    ([0.5], [0.0]),
    ([np.nan], [1.0]),
    ([0.5], [np.inf]),
])
def test_loss_refused(rfout, out):
    with pytest.raises(ValueError):
        loss_db(rfout, out)


# Operating point

@pytest.mark.parametrize("current, bad", [
    (3.0e-3, False), (2.75e-3, False), (3.25e-3, False), (2.65e-3, True), (3.35e-3, True),
    (0.0, True), (-3.0e-3, True), (float("nan"), True),
])
def test_follower_current(current, bad):
    found = op_faults(point(current=current))
    assert bool(found) == bad, f"{current}: {found}"


@pytest.mark.parametrize("level, bad", [(0.40, False), (0.437, False), (0.39, True), (float("nan"), True)])
def test_rfout_level(level, bad):
    found = op_faults(point(level=level))
    assert bool(found) == bad, f"{level}: {found}"


# Records

def test_known_ratio_from_records():
    found, loss = measure(CASES / "buffer_half")
    assert found["i_follower"] == pytest.approx(3.000053467e-3)
    assert loss == pytest.approx([HALF_DB] * 7, abs=1e-9)


def test_run_at_tt():
    found, loss = measure(CASES / "buffer_tt")
    assert found["v(rfout)"] == pytest.approx(0.6262682906)
    assert len(loss) == 7
    assert loss[0] == pytest.approx(-20 * math.log10(abs(0.8108792255 - 0.1182348157j)))
    assert loss[0] == pytest.approx(1.7295, abs=1e-4) and loss[-1] == pytest.approx(1.7381, abs=1e-4)


@pytest.mark.parametrize("case", ["buffer_garbled.txt", "buffer_no_out.txt"])
def test_bad_gain_record(tmp_path, case):
    shutil.copy(CASES / "buffer_tt" / "op.txt", tmp_path)
    shutil.copy(CASES / case, tmp_path / "gain.txt")
    with pytest.raises(ValueError):
        measure(tmp_path)


@pytest.mark.parametrize("missing", ["op.txt", "gain.txt"])
def test_missing_record(tmp_path, missing):
    shutil.copytree(CASES / "buffer_tt", tmp_path / "run")
    (tmp_path / "run" / missing).unlink()
    with pytest.raises(OSError):
        measure(tmp_path / "run")


def test_sweep_off_the_band(tmp_path):
    shutil.copy(CASES / "buffer_tt" / "op.txt", tmp_path)
    lines = (CASES / "buffer_tt" / "gain.txt").read_text().splitlines()
    (tmp_path / "gain.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="2110 to 2170 MHz"):
        measure(tmp_path)


# Post script

def test_main_prints_the_loss(monkeypatch, capsys):
    run(monkeypatch, CASES / "buffer_tt")
    post_buffer.main()
    lines = figures(capsys.readouterr().out)
    assert len(lines) == 7 and all(line.startswith("loss_db = ") for line in lines), lines
    assert float(lines[3].split(" = ")[1]) == pytest.approx(1.7338, abs=1e-4)


@pytest.mark.parametrize("current, level", [(2.5e-3, 0.6), (3.0e-3, 0.35)])
def test_main_prints_no_figure_off_the_design_point(monkeypatch, capsys, tmp_path, current, level):
    shutil.copy(CASES / "buffer_tt" / "gain.txt", tmp_path)
    write_op(tmp_path, current, level)
    run(monkeypatch, tmp_path)
    with pytest.raises(SystemExit) as stop:
        post_buffer.main()
    assert stop.value.code not in (0, None)
    assert "operating point check failed" in str(stop.value.code)
    assert figures(capsys.readouterr().out) == []


@pytest.mark.parametrize("case", ["buffer_garbled.txt", None])
def test_main_prints_no_figure_from_a_bad_record(monkeypatch, capsys, tmp_path, case):
    shutil.copy(CASES / "buffer_tt" / "op.txt", tmp_path)
    if case:
        shutil.copy(CASES / case, tmp_path / "gain.txt")
    run(monkeypatch, tmp_path)
    with pytest.raises(SystemExit) as stop:
        post_buffer.main()
    assert "buffer check failed" in str(stop.value.code)
    assert figures(capsys.readouterr().out) == []
