"""Wake-up bench tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from kaolna import post_wake
from kaolna.post_wake import EDGE, STOP, measure, read_record, wake_up

CASES = Path(__file__).parent / "cases"
VDD = 1.2
R_LS = 0.766
TIME = np.linspace(0.0, STOP, 4501)


def rise(final, delay, tau, before=0.0):
    # First-order step from before to final, starting delay after the edge
    after = np.clip(TIME - EDGE - delay, 0.0, None)
    return np.where(TIME < EDGE + delay, before, final + (before - final) * np.exp(-after / tau))


def signals(m1_tau=30e-9, follower_tau=20e-9, casc_tau=25e-9, standby_m1=0.0):
    m1 = rise(6.0e-3, 0.2e-6, m1_tau) + np.where(TIME < EDGE, standby_m1, 0.0)
    follower = rise(3.0e-3, 0.05e-6, follower_tau)
    casc = rise(0.54, 0.1e-6, casc_tau, before=1.1)
    return m1, follower, casc


def record(**change):
    m1, follower, casc = signals(**change)
    return {
        "time": TIME,
        "v(xdut.src)": m1 * R_LS,
        "v(xdut.xcore.casc)": casc,
        "v(ibias)": 0.47 * np.ones_like(TIME),
        "v(vdd)": VDD * np.ones_like(TIME),
        "v(pinen)": np.where(TIME < EDGE, 0.0, VDD),
        "i_follower": follower,
    }


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_known_step_response():
    # M1 is the slowest: 0.2 us of delay and 30 ns ln 50 inside 2%
    result = wake_up(TIME, *signals())
    assert result["last"] == "M1"
    assert result["wake"] == pytest.approx(0.2e-6 + 30e-9 * math.log(50), abs=1.5e-9)
    assert result["m1"] == pytest.approx(6.0e-3, rel=1e-9)
    assert result["follower"] == pytest.approx(3.0e-3, rel=1e-9)
    assert result["casc"] == pytest.approx(0.54, rel=1e-9)


def test_cascode_settles_last():
    # The cascode node falls 0.56 V and must come within 10 mV: 0.1 us plus 80 ns ln 56
    result = wake_up(TIME, *signals(casc_tau=80e-9))
    assert result["last"] == "casc"
    assert result["wake"] == pytest.approx(0.1e-6 + 80e-9 * math.log(56), abs=1.5e-9)


def test_late_excursion_of_the_follower_counts():
    # The follower leaves its band for 10 ns at 1.5 us after the edge, long after M1 settled
    m1, follower, casc = signals()
    bump = (TIME > EDGE + 1.49e-6) & (TIME <= EDGE + 1.5e-6)
    follower = np.where(bump, 3.1e-3, follower)
    result = wake_up(TIME, m1, follower, casc)
    assert result["last"] == "follower"
    assert result["wake"] == pytest.approx(1.5e-6, abs=1.5e-9)


def test_late_excursion_of_m1_counts():
    m1, follower, casc = signals(casc_tau=80e-9)
    bump = (TIME > EDGE + 2.0e-6) & (TIME <= EDGE + 2.01e-6)
    m1 = np.where(bump, 5.8e-3, m1)
    result = wake_up(TIME, m1, follower, casc)
    assert result["last"] == "M1"
    assert result["wake"] == pytest.approx(2.01e-6, abs=1.5e-9)


def test_never_settles():
    # M1 rings 5% about its value to the end of the run
    m1, follower, casc = signals()
    m1 = m1 * (1 + 0.05 * np.sin(2 * np.pi * TIME / 100e-9) * (TIME > EDGE))
    with pytest.raises(ValueError, match="settled window"):
        wake_up(TIME, m1, follower, casc)


def test_not_in_standby_before_the_edge():
    with pytest.raises(ValueError, match="standby"):
        wake_up(TIME, *signals(standby_m1=100e-6))
    assert wake_up(TIME, *signals(standby_m1=1e-6))["last"] == "M1"


def test_run_too_short():
    short = TIME <= 4.0e-6
    with pytest.raises(ValueError):
        wake_up(TIME[short], *(values[short] for values in signals()))


def test_non_finite_sample():
    m1, follower, casc = signals()
    casc[3000] = np.nan
    with pytest.raises(ValueError):
        wake_up(TIME, m1, follower, casc)


@pytest.mark.parametrize("name", ["wake_empty.txt", "wake_garbled.txt", "wake_no_follower.txt"])
def test_bad_records(name):
    with pytest.raises(ValueError):
        read_record(CASES / name)


def test_measure_from_file(tmp_path):
    write(tmp_path / "wake.txt", record())
    result = measure(tmp_path / "wake.txt", R_LS, VDD)
    assert result["wake"] == pytest.approx(0.2e-6 + 30e-9 * math.log(50), abs=1.5e-9)
    assert result["vibias"] == pytest.approx(0.47)


@pytest.mark.parametrize("column, value", [
    ("v(xdut.src)", 5.0e-3 * R_LS),   # M1 settles 17% low
    ("i_follower", 3.5e-3),           # follower settles 17% high
    ("v(ibias)", VDD - 0.19),         # bias pin out of compliance
    ("v(pinen)", 0.0),                # en never rises
])
def test_settled_point_refused(tmp_path, column, value):
    values = record()
    values[column] = np.where(TIME < EDGE, values[column], value)
    write(tmp_path / "wake.txt", values)
    with pytest.raises(ValueError):
        measure(tmp_path / "wake.txt", R_LS, VDD)


def test_en_rising_late(tmp_path):
    values = record()
    values["v(pinen)"] = np.where(TIME < EDGE + 0.1e-6, 0.0, VDD)
    write(tmp_path / "wake.txt", values)
    with pytest.raises(ValueError, match="en pin"):
        measure(tmp_path / "wake.txt", R_LS, VDD)


def test_bench_current_order(tmp_path):
    # en high from the start, as with order=1
    values = record()
    values["v(pinen)"] = VDD * np.ones_like(TIME)
    write(tmp_path / "wake.txt", values)
    assert measure(tmp_path / "wake.txt", R_LS, VDD)["en_start"] == pytest.approx(VDD)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "wake.txt", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(post_wake.opcheck, "coil_losses", lambda: {"Ls": R_LS})
    post_wake.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert sorted(figures) == ["casc_v", "follower_ma", "m1_ma", "wake_us"]
    assert float(figures["wake_us"]) == pytest.approx(0.2 + 0.03 * math.log(50), abs=1.5e-3)


def test_main_prints_no_figure_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        post_wake.main()
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out
