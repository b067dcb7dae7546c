"""Operating-point check tests."""

import shutil
from pathlib import Path

import pytest

from kaolna.opcheck import LOOP_DEVICES, bias_point, coil_losses, faults, loop_faults, loop_margins, require

CASES = Path(__file__).parent / "cases"
MACRO = CASES / "macro_coils.spice"
# 2 pi 2.14 GHz 0.95 nH / 10
R_LS = 1.277372


def good():
    return {"i_m1": 6.0e-3, "i_follower": 3.0e-3, "vibias": 0.7, "vcasc": 0.32, "m1_margin": 0.15,
            "replica_margin": 0.1, "loop_margins": {device: 0.1 for device in LOOP_DEVICES}}


def test_coil_loss_from_macro():
    assert coil_losses(MACRO)["Ls"] == pytest.approx(R_LS, rel=1e-6)


def test_follower_from_its_own_device():
    # The supply current of this record would give 5.6 mA by subtraction
    bias = bias_point(CASES / "op_good.txt", MACRO)
    assert bias["i_follower"] == pytest.approx(3.0e-3, rel=1e-9)
    assert bias["i_m1"] == pytest.approx(6.0e-3, rel=1e-6)
    assert bias["i_supply"] == pytest.approx(12.0e-3, rel=1e-6)
    assert bias["vcasc"] == 0.32 and bias["vibias"] == 0.698
    # Margins are Vds - Vdsat of M1 and of the replica cascode, not Vdsat - Vds
    assert bias["m1_margin"] == pytest.approx(0.1223) and bias["replica_margin"] == pytest.approx(0.15)
    bias["loop_margins"] = {device: 0.1 for device in LOOP_DEVICES}
    assert faults(bias, 1.2) == []


def test_loop_margins_from_record():
    # A bench record at ss_hot, 1.08 V, 105 C on the schematic: Mprep 85 mV, Mcg1 143 mV above their Vdsat
    margins = loop_margins(CASES / "bias_op_ss_hot.txt")
    assert set(margins) == set(LOOP_DEVICES)
    assert margins["Mprep"] == pytest.approx(0.0851, abs=1e-3) and margins["Mcg1"] == pytest.approx(0.1434, abs=1e-3)
    assert loop_faults(margins) == []


def test_loop_record_lacking_a_device_fails(tmp_path):
    lines = (CASES / "bias_op_ss_hot.txt").read_text().splitlines()
    names, values = lines[0].split(), lines[1].split()
    keep = [index for index, name in enumerate(names) if ".xmcg2." not in name]
    (tmp_path / "bias_op.txt").write_text(" ".join(names[i] for i in keep) + "\n" + " ".join(values[i] for i in keep) + "\n")
    with pytest.raises(ValueError, match="Mcg2"):
        loop_margins(tmp_path / "bias_op.txt")


@pytest.mark.parametrize("device, margin, bad", [
    ("Mprep", 0.051, False), ("Mprep", 0.049, True), ("Mcg1", -0.02, True), ("Mbf", float("nan"), True),
])
def test_loop_limits(device, margin, bad):
    bias = good()
    bias["loop_margins"][device] = margin
    found = faults(bias, 1.2)
    assert bool(found) == bad and all(device in line for line in found), found


@pytest.mark.parametrize("margins", [None, {}, {"Mprep": 0.1}])
def test_missing_loop_margins_is_a_fault(margins):
    bias = good()
    bias["loop_margins"] = margins
    assert faults(bias, 1.2) != []


@pytest.mark.parametrize("name", ["op_no_follower.txt", "op_two_rows.txt", "absent.txt"])
def test_bad_record_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        bias_point(CASES / name, MACRO)


@pytest.mark.parametrize("key, value, bad", [
    ("i_m1", 5.45e-3, False), ("i_m1", 5.35e-3, True),
    ("i_m1", 6.55e-3, False), ("i_m1", 6.65e-3, True),
    ("i_follower", 2.75e-3, False), ("i_follower", 2.65e-3, True),
    ("i_follower", 3.25e-3, False), ("i_follower", 3.35e-3, True),
    ("i_follower", -3.0e-3, True),
    ("m1_margin", 0.11, False), ("m1_margin", 0.09, True), ("m1_margin", -0.2, True),
    ("replica_margin", 0.06, False), ("replica_margin", 0.04, True),
    ("vcasc", 0.10, False),
    ("vibias", 0.99, False), ("vibias", 1.01, True),
])
def test_limits(key, value, bad):
    # Currents within 10%, M1 0.1 V and the replica cascode 50 mV above their own Vdsat, ibias at most
    # vdd - 0.2 V at vdd = 1.2 V; casc alone is no longer judged
    bias = good()
    bias[key] = value
    found = faults(bias, 1.2)
    assert bool(found) == bad, f"{key} = {value}: {found}"


@pytest.mark.parametrize("key", ["i_m1", "i_follower", "vibias", "vcasc", "m1_margin", "replica_margin"])
def test_nan_is_a_fault(key):
    bias = good()
    bias[key] = float("nan")
    assert faults(bias, 1.2) != []


def test_ibias_limit_follows_vdd():
    bias = good()
    bias["vibias"] = 0.9
    assert faults(bias, 1.2) == [] and faults(bias, 1.08) != []


def test_failed_check_prints_no_figure(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr("kaolna.opcheck.MACRO", MACRO)
    shutil.copy(CASES / "op_low_headroom.txt", tmp_path / "op.txt")
    shutil.copy(CASES / "bias_op_ss_hot.txt", tmp_path / "bias_op.txt")
    with pytest.raises(SystemExit) as stop:
        require(tmp_path / "op.txt", vdd=1.2)
    assert stop.value.code not in (None, 0) and "M1 sits 54 mV above its Vdsat" in str(stop.value.code)
    out = capsys.readouterr().out
    assert "M1 margin 54 mV" in out and " = " not in out, out


def test_passed_check_returns_the_point(monkeypatch, tmp_path):
    monkeypatch.setattr("kaolna.opcheck.MACRO", MACRO)
    shutil.copy(CASES / "op_good.txt", tmp_path / "op.txt")
    shutil.copy(CASES / "bias_op_ss_hot.txt", tmp_path / "bias_op.txt")
    assert require(tmp_path / "op.txt", vdd=1.2)["i_follower"] == pytest.approx(3.0e-3)


def test_check_without_loop_record_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr("kaolna.opcheck.MACRO", MACRO)
    shutil.copy(CASES / "op_good.txt", tmp_path / "op.txt")
    with pytest.raises(SystemExit) as stop:
        require(tmp_path / "op.txt", vdd=1.2)
    assert "bias_op.txt" in str(stop.value.code) and " = " not in capsys.readouterr().out
