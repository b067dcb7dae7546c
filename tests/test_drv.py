"""Gate driver tests."""

import shutil
from pathlib import Path

import pytest

from kaolna import post_drv

CASES = Path(__file__).parent / "cases"
WORST_OHM = 7.326456099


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
    shutil.copytree(CASES / "drv_tt", tmp_path / "run")
    path = tmp_path / "run" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return tmp_path / "run"


# Post script on recorded runs

def test_post_drv(run_in, capsys):
    run_in(CASES / "drv_tt")
    post_drv.main()
    out = capsys.readouterr().out
    print(out)
    found = figures(out)
    assert len(found["line_ohm"]) == 2 * 6 * 7
    assert max(found["line_ohm"]) == pytest.approx(WORST_OHM, abs=1e-5)
    assert found["worst_line_ohm"] == pytest.approx([WORST_OHM], abs=1e-5)
    assert "worst: gd0 with the pins high" in out


def test_post_drv_garbled(run_in, capsys):
    run_in(CASES / "drv_garbled")
    with pytest.raises(ValueError, match="non-numeric"):
        post_drv.main()
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("name", ["op_s0.txt", "op_s1.txt", "z_s0_gl0.txt", "z_s1_gd2.txt"])
def test_post_drv_missing_record(run_in, capsys, tmp_path, name):
    shutil.copytree(CASES / "drv_tt", tmp_path / "run")
    (tmp_path / "run" / name).unlink()
    run_in(tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        post_drv.main()
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("name, old, new, message", [
    ("z_s0_gd1.txt", "z_ohm", "z_line", "lacks"),
    ("z_s1_gd1.txt", " 2.170000000e+09  7.118563568e+00 \n", "", "sweep is not"),
    ("z_s1_gd1.txt", "7.218348286e+00", "0.000000000e+00", "not positive"),
    ("op_s0.txt", "v(gd1)", "v(gdx)", "lacks"),
    ("op_s1.txt", "1.199999744e+00", "0.000000000e+00", "vq is"),
    ("op_s0.txt", "1.199999724e+00", "0.600000000e+00", "gd0 is at 0.600 V"),
    ("op_s1.txt", "1.035101981e-06", "6.000000000e-01", "not low"),
])
def test_post_drv_refused(run_in, capsys, tmp_path, name, old, new, message):
    run_in(edited(tmp_path, name, old, new))
    with pytest.raises(ValueError, match=message):
        post_drv.main()
    assert figures(capsys.readouterr().out) == {}
