"""ESD bench tests."""

from pathlib import Path

import numpy as np
import pytest

from kaolna import post_esd
from kaolna.post_esd import FIRST_LEVEL, STEP, TONE, compression_level, figures, gain_db, peak_in_window

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0.0, 60e-9, 12001)
GAIN = 8.0
SATURATION = 0.25


def amplitude(level_dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10)) / 2


def waves(level_dbm, diode_scale=2e-6):
    # rfout compresses as a tanh of rfin; the diode conducts on the peaks of out
    rfin = amplitude(level_dbm) * np.sin(2 * np.pi * TONE * TIME)
    rfout = SATURATION * np.tanh(GAIN * rfin / SATURATION)
    above = 0.4 * rfout / SATURATION
    current = diode_scale * np.exp((above - 0.4) / 0.03)
    return rfin, rfout, above, current


def write(path, names, columns):
    rows = np.column_stack([TIME, *columns])
    text = " ".join(["time", *names]) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def bench_folder(folder, last_level=0.0, ran_offset=0.0):
    # Sweep records up to the first level past 1 dB, then the run at the level found
    levels = []
    gains = []
    count = 0
    while True:
        level = FIRST_LEVEL + count * STEP
        rfin, rfout, _, _ = waves(level)
        write(folder / f"esd_level_{count}.txt", ["v(rfin)", "v(rfout)"], [rfin, rfout])
        levels.append(level)
        gains.append(gain_db({"time": TIME, "v(rfin)": rfin, "v(rfout)": rfout}))
        count += 1
        if gains[0] - gains[-1] > 1 or level >= last_level:
            break
    try:
        p1db = compression_level(levels, gains)
    except ValueError:
        return None
    rfin, rfout, above, current = waves(p1db + ran_offset)
    write(folder / "esd_p1db.txt", ["v(rfin)", "v(rfout)", "v_above", "i_esd"], [rfin, rfout, above, current])
    (folder / "p1db.txt").write_text(f"time p1db_dbm\n0 {p1db + ran_offset:.9e}\n")
    return p1db


def test_compression_level_interpolates():
    print("compression between two levels", flush=True)
    assert compression_level([-3, -2, -1, 0], [10.0, 9.8, 9.5, 8.5]) == pytest.approx(-0.5)


def test_compression_level_refuses_a_sweep_without_compression():
    with pytest.raises(ValueError, match="at most"):
        compression_level([-3, -2, -1], [10.0, 9.9, 9.7])


def test_compression_level_of_the_recorded_sweep():
    # Levels and gains of an ff_hot run of bench/esd.sp with the level its deck interpolated
    table = np.loadtxt(CASES / "esd_sweep_ff_hot.txt", comments="#")
    deck_level = float((CASES / "esd_sweep_ff_hot.txt").read_text().split("deck level ")[1].split()[0])
    print(f"recorded sweep of {len(table)} levels", flush=True)
    assert compression_level(table[:, 0], table[:, 1]) == pytest.approx(deck_level, abs=0.01)


def test_peak_in_window_skips_the_start():
    time = np.linspace(0, 60e-9, 601)
    values = np.where(time < 10e-9, 1.0, 0.1 * np.sin(time * 1e9))
    assert peak_in_window(time, values) == pytest.approx(0.1, rel=1e-3)


def test_gain_of_a_linear_record():
    rfin, _, _, _ = waves(-40)
    assert gain_db({"time": TIME, "v(rfin)": rfin, "v(rfout)": 3 * rfin}) == pytest.approx(20 * np.log10(3), abs=1e-6)


def test_figures_of_a_compressing_amplifier(tmp_path):
    p1db = bench_folder(tmp_path)
    current, level, above = figures(tmp_path)
    print(f"synthetic amplifier: {level:.2f} dBm, {current * 1e6:.3f} uA", flush=True)
    peak = 0.4 * np.tanh(GAIN * amplitude(p1db) / SATURATION)
    assert level == pytest.approx(p1db)
    assert above == pytest.approx(peak, rel=1e-3)
    assert current == pytest.approx(2e-6 * np.exp((peak - 0.4) / 0.03), rel=1e-2)


def test_figures_refuse_a_run_at_another_level(tmp_path):
    bench_folder(tmp_path, ran_offset=1.0)
    with pytest.raises(ValueError, match="the bench ran at"):
        figures(tmp_path)


def test_figures_refuse_a_sweep_without_compression(tmp_path):
    assert bench_folder(tmp_path, last_level=-22.0) is None
    with pytest.raises(ValueError, match="drops at most"):
        figures(tmp_path)


def test_figures_refuse_a_missing_run(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "esd_p1db.txt").unlink()
    with pytest.raises(ValueError, match="no run at the compression level"):
        figures(tmp_path)


def test_figures_refuse_a_garbled_record():
    with pytest.raises(ValueError):
        figures(CASES / "esd_garbled")


def test_main_prints_nothing_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(post_esd.opcheck, "run_dir", lambda: tmp_path)
    monkeypatch.setattr(post_esd.opcheck, "require", lambda path: None)
    with pytest.raises(SystemExit, match="ESD bench failed"):
        post_esd.main()
    assert "esd_out_peak_ua" not in capsys.readouterr().out
