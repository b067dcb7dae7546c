"""Load cell tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kaolna import post_load

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BAND_OHM = [6.139681048, 6.132931057, 6.126267145, 6.119687976, 6.113192231, 6.106778615, 6.100445854]


@pytest.fixture
def run_in(monkeypatch):
    def setup(folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return setup


def figures(out):
    found = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def edited(tmp_path, name, old, new):
    shutil.copytree(CASES / "load_tt", tmp_path / "run")
    path = tmp_path / "run" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return tmp_path / "run"


# Post script on recorded runs

def test_post_load(run_in, capsys):
    run_in(CASES / "load_tt")
    post_load.main()
    out = capsys.readouterr().out
    print(out)
    found = figures(out)
    assert found["vdd_ohm"] == pytest.approx(BAND_OHM, abs=1e-5)
    assert found["vdd_peak_ohm"] == pytest.approx([7.51714], abs=1e-5)
    assert found["vdd_peak_mhz"] == pytest.approx([1000.0])


def test_post_load_garbled(run_in, capsys):
    run_in(CASES / "load_garbled")
    with pytest.raises(ValueError, match="non-numeric"):
        post_load.main()
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("name", ["z_band.txt", "z_sweep.txt"])
def test_post_load_missing_record(run_in, capsys, tmp_path, name):
    shutil.copytree(CASES / "load_tt", tmp_path / "run")
    (tmp_path / "run" / name).unlink()
    run_in(tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        post_load.main()
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("name, old, new, message", [
    ("z_band.txt", "z_ohm", "z_vdd", "lacks"),
    ("z_band.txt", " 2.170000000e+09  6.100445854e+00 \n", "", "sweep is not"),
    ("z_band.txt", "6.119687976e+00", "0.000000000e+00", "not positive"),
    ("z_sweep.txt", "z_ohm", "z_vdd", "lacks"),
])
def test_post_load_refused(run_in, capsys, tmp_path, name, old, new, message):
    run_in(edited(tmp_path, name, old, new))
    with pytest.raises(ValueError, match=message):
        post_load.main()
    assert figures(capsys.readouterr().out) == {}


# Finger joining of a cell without transistors

def test_join_copies_a_cell_without_transistors(tmp_path):
    out = tmp_path / "lna_load.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "join.py"), str(CASES / "load_join" / "schematic.spice"),
                             str(CASES / "load_join" / "magic.spice"), str(out)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    magic = (CASES / "load_join" / "magic.spice").read_text().splitlines()
    joined = out.read_text().splitlines()
    assert [line for line in joined if not line.startswith("* 0 fingers joined")] == magic
