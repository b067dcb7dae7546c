"""Standby bench tests."""

from pathlib import Path

import numpy as np
import pytest

from kaolna import post_standby
from kaolna.post_standby import BENCH_CURRENT, measure, read_record, standby_current, window_mean

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def record(drawn=43e-9, bench=0.0, vibias=0.47, stop=2e-6, tau=None):
    # Supply current split over both pads, settled unless tau is given
    time = np.linspace(0.0, stop, 401)
    current = drawn * np.ones_like(time)
    if tau is not None:
        current += 5e-6 * np.exp(-time / tau)
    return {
        "time": time,
        "v(vdd)": VDD * np.ones_like(time),
        "v(ibias)": vibias * np.ones_like(time),
        "v(rfout)": 3.6e-5 * np.ones_like(time),
        "i(vsup)": -(bench + current - 2e-9) * np.ones_like(time),
        "i(vdump)": -2e-9 * np.ones_like(time),
    }


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_window_mean_is_time_weighted():
    # Uneven samples of a ramp from 0 to 1 over 0 to 1: mean 0.75 over the last half
    time = np.array([0.0, 0.1, 0.7, 1.0])
    assert window_mean(time, time, 0.5, 1.0) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        window_mean(time, time, 0.5, 1.1)


def test_whole_current_with_the_bench_current_off():
    assert standby_current(record(), 0.0, VDD)["standby"] == pytest.approx(43e-9, rel=1e-9)


def test_bench_current_subtracted():
    result = standby_current(record(bench=BENCH_CURRENT), BENCH_CURRENT, VDD)
    assert result["standby"] == pytest.approx(43e-9, rel=1e-6)
    assert result["vibias"] == pytest.approx(0.47)
    assert result["vrfout"] == pytest.approx(3.6e-5)


def test_macro_current_beyond_the_bench_current_is_kept():
    # 3.6 uA drawn beyond the bench current, as at ff_hot
    result = standby_current(record(drawn=3.6e-6, bench=BENCH_CURRENT), BENCH_CURRENT, VDD)
    assert result["standby"] == pytest.approx(3.6e-6, rel=1e-9)


def test_compliance_edge():
    standby_current(record(bench=BENCH_CURRENT, vibias=VDD - 0.21), BENCH_CURRENT, VDD)
    with pytest.raises(ValueError, match="ibias pin"):
        standby_current(record(bench=BENCH_CURRENT, vibias=VDD - 0.19), BENCH_CURRENT, VDD)


def test_compliance_not_judged_without_the_bench_current():
    assert standby_current(record(vibias=VDD - 0.19), 0.0, VDD)["standby"] == pytest.approx(43e-9, rel=1e-9)


@pytest.mark.parametrize("change", [
    {"tau": 0.5e-6},              # still settling
    {"stop": 1.9e-6},             # run too short
])
def test_refusals(change):
    with pytest.raises(ValueError):
        standby_current(record(**change), 0.0, VDD)


def test_non_finite_sample():
    values = record()
    values["i(vsup)"][-3] = np.nan
    with pytest.raises(ValueError):
        standby_current(values, 0.0, VDD)


@pytest.mark.parametrize("name", ["standby_empty.txt", "standby_garbled.txt", "standby_no_ibias.txt"])
def test_bad_records(name):
    with pytest.raises(ValueError):
        read_record(CASES / name)


def test_both_runs_from_files(tmp_path):
    write(tmp_path / "standby_off.txt", record())
    write(tmp_path / "standby_on.txt", record(drawn=46e-9, bench=BENCH_CURRENT))
    off, on = measure(tmp_path, VDD)
    assert off["standby"] == pytest.approx(43e-9, rel=1e-6)
    assert on["standby"] == pytest.approx(46e-9, rel=1e-3)


def test_missing_file(tmp_path):
    write(tmp_path / "standby_off.txt", record())
    with pytest.raises(OSError):
        measure(tmp_path, VDD)


def test_main_prints_both_runs(tmp_path, monkeypatch, capsys):
    write(tmp_path / "standby_off.txt", record())
    write(tmp_path / "standby_on.txt", record(drawn=46e-9, bench=BENCH_CURRENT))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post_standby.main()
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in figures] == ["standby_ua", "standby_ua", "ibias_v", "rfout_v", "rfout_v"]
    assert float(figures[0].split(" = ")[1]) == pytest.approx(0.043, rel=1e-6)
    assert float(figures[1].split(" = ")[1]) == pytest.approx(0.046, rel=1e-3)


def test_main_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "standby_off.txt", record())
    write(tmp_path / "standby_on.txt", record(bench=BENCH_CURRENT, vibias=VDD - 0.19))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        post_standby.main()
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out
