"""Finger joining tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "join.py"
CASES = Path(__file__).parent / "cases" / "join"
SCHEMATIC = CASES / "pair_schematic.spice"
MAGIC = CASES / "pair_magic.spice"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def run_join(schematic, extracted, out):
    result = subprocess.run([sys.executable, str(SCRIPT), str(schematic), str(extracted), str(out)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def value(text):
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def transistors(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = {"nets": words[1:5], "model": words[5], **params}
    return found


def capacitors(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return sorted(" ".join(line.split()) for line in joined if line.startswith("C"))


@pytest.fixture
def joined(tmp_path):
    out = tmp_path / "pair.spice"
    result = run_join(SCHEMATIC, MAGIC, out)
    assert result.returncode == 0
    return out


# Joined transistors

def test_names_and_count(joined):
    found = transistors(joined)
    assert [name for name in found if not name.startswith("Xdummy")] == ["XM1a", "XM1b", "XM2", "XMt", "XMp"]
    assert len(found) == 7


@pytest.mark.parametrize("name, nets, width, length, fingers", [
    ("XM1a", ["out", "inp", "tail", "vss"], 4e-6, 0.13e-6, 2),
    ("XM1b", ["out", "inp", "tail", "vss"], 4e-6, 0.13e-6, 2),
    ("XM2", ["vdd", "inn", "tail", "vss"], 6e-6, 0.13e-6, 3),
    ("XMt", ["tail", "bias", "vss", "vss"], 8e-6, 1e-6, 2),
    ("XMp", ["out", "out", "vdd", "vdd"], 10e-6, 0.5e-6, 2),
])
def test_sizes(joined, name, nets, width, length, fingers):
    device = transistors(joined)[name]
    assert device["nets"] == nets
    assert value(device["w"]) == pytest.approx(width)
    assert value(device["l"]) == pytest.approx(length)
    assert int(device["ng"]) == fingers
    assert "m" not in device


@pytest.mark.parametrize("name, ad, as_, pd, ps", [
    ("XM1a", 0.76e-12, 1.06e-12, 4.76e-6, 7.06e-6),
    ("XM2", 1.14e-12, 1.44e-12, 7.14e-6, 9.44e-6),
    ("XMt", 2.12e-12, 2.12e-12, 13.06e-6, 13.06e-6),
    ("XMp", 1.9e-12, 2.65e-12, 10.76e-6, 16.06e-6),
])
def test_junctions_follow_the_drain(joined, name, ad, as_, pd, ps):
    device = transistors(joined)[name]
    assert value(device["ad"]) == pytest.approx(ad)
    assert value(device["as"]) == pytest.approx(as_)
    assert value(device["pd"]) == pytest.approx(pd)
    assert value(device["ps"]) == pytest.approx(ps)


def test_rf_option_kept(joined):
    found = transistors(joined)
    assert found["XM1a"]["rfmode"] == "1" and found["XM1b"]["rfmode"] == "1"
    assert "rfmode" not in found["XM2"]


def test_dummies_joined(joined):
    dummies = [device for name, device in transistors(joined).items() if name.startswith("Xdummy")]
    widths = sorted((device["model"], value(device["w"]), int(device["ng"])) for device in dummies)
    assert widths == [("sg13_lv_nmos", pytest.approx(4e-6), 2), ("sg13_lv_pmos", pytest.approx(5e-6), 1)]
    assert all(len(set(device["nets"])) == 1 for device in dummies)


# Lines kept from Magic

def test_capacitors_kept(joined):
    assert capacitors(joined.read_text().splitlines()) == capacitors(MAGIC.read_text().splitlines())
    assert len(capacitors(joined.read_text().splitlines())) == 5


def test_other_lines_kept(joined):
    text = joined.read_text()
    for line in ("X14 bias vdd vss rppd l=10u w=0.5u", "X15 out vss cap_cmim l=10u w=10u",
                 "Rfloat0 net_3_1_2 0 1e15", ".ends pair"):
        assert line in text
    assert text.splitlines()[1].startswith(".subckt pair ")


# Refused cases

def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / ("edited_" + source.name)
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("source, old, new, message", [
    (MAGIC, "X3 out inp tail vss", "X3 out inp bias vss", "matches no schematic transistor"),
    (MAGIC, "X6 tail inn vdd vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0\n",
     "", "fingers for XM2"),
    (MAGIC, "X9 tail bias vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u",
     "X9 tail bias vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=3u", "3u wide"),
    (MAGIC, "X5 vdd inn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p",
     "X5 vdd inn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0", "no source area"),
    (MAGIC, "X12 vdd out out vdd sg13_lv_pmos ad=0.95p", "X12 vdd out out vdd sg13_lv_pmos ad=0.95x",
     "unparsed value"),
    (MAGIC, ".subckt pair", ".subckt other", "holds other"),
    (MAGIC, "X14 bias vdd vss rppd", "XM2 bias vdd vss rppd", "xm2 used twice"),
    (SCHEMATIC, "w=6u l=0.13u ng=3 m=1", "w=6u l=0.13u ng=3 m=2", "m=2"),
])
def test_refused(tmp_path, source, old, new, message):
    path = edited(tmp_path, source, old, new)
    schematic, extracted = (path, MAGIC) if source == SCHEMATIC else (SCHEMATIC, path)
    out = tmp_path / "pair.spice"
    result = run_join(schematic, extracted, out)
    assert result.returncode == 1
    assert "FAIL" in result.stderr and message in result.stderr
    assert not out.exists()


def test_refused_missing_input(tmp_path):
    out = tmp_path / "pair.spice"
    result = run_join(SCHEMATIC, tmp_path / "absent.spice", out)
    assert result.returncode == 1
    assert "missing input" in result.stderr
    assert not out.exists()


def test_refused_stale_output_removed(tmp_path):
    out = tmp_path / "pair.spice"
    out.write_text("* stale\n")
    result = run_join(SCHEMATIC, edited(tmp_path, MAGIC, "X3 out inp tail vss", "X3 out inn tail vss"), out)
    assert result.returncode == 1
    assert not out.exists()


def test_usage():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 2 and "usage" in result.stderr
