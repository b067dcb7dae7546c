"""Transmit-band measurement tests."""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kaolna import txband
from kaolna.txband import (OTHER, RX, TX, WINDOW, compression_level, cubic_pair, emf, gain_change_db,
                           level_slope, next_blocker_level, oob_iip3, signal_amplitude, two_tone_point)
from kaolna.txband_record import CORNERS, read_corner, write_record
from kaolna.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"
A1, A3 = 10.0, -30.0


def sample_times(seed=3, stop=WINDOW[1] + 2e-9, step=1e-11):
    # Jittered steps as a transient simulator takes them
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.0, int(2 * stop / step))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


def cubic_wave(tones, a1=A1, a3=A3, delay=0.0):
    """rfin and rfout of y = a1 x + a3 x^3, tones = [(frequency, peak amplitude, phase)]."""
    t = sample_times()

    def drive(time):
        return sum(amp * np.cos(2 * np.pi * f * time + phase) for f, amp, phase in tones)

    x = drive(t - delay)
    return {"time": t, "v(rfin)": drive(t), "v(rfout)": a1 * x + a3 * x**3}


def matched_dbm(port_amplitude):
    # The port of a matched source sees half the EMF
    return 10 * math.log10((2 * port_amplitude) ** 2 / (8 * 50) / 1e-3)


def test_emf_of_available_power():
    assert emf(0.0) == pytest.approx(math.sqrt(0.4))
    assert emf(-30.0) == pytest.approx(0.02)


def test_iip3_of_known_tones_and_product():
    # Unequal tones at rfin and a known product at rfout behind a gain of 10
    t = sample_times()
    rfin = 0.01 * np.cos(2 * np.pi * TX * t + 0.3) + 0.02 * np.cos(2 * np.pi * OTHER * t - 1.0)
    rfout = 10 * rfin + 1e-5 * np.sin(2 * np.pi * RX * t)
    point = two_tone_point({"time": t, "v(rfin)": rfin, "v(rfout)": rfout})
    assert point["tx_in"] == pytest.approx(0.01, rel=1e-4)
    assert point["other_in"] == pytest.approx(0.02, rel=1e-4)
    assert point["im3_out"] == pytest.approx(1e-5, rel=1e-3)
    tone = (0.01**2 * 0.02) ** (1 / 3)
    want = -30 + 10 * math.log10(tone / (1e-5 / 10))
    got = oob_iip3(-30.0, point["tx_in"], point["other_in"], point["im3_out"], 10 * np.exp(0.7j))
    assert got == pytest.approx(want, abs=1e-3)


@pytest.mark.parametrize("delay", [0.0, 0.21e-9])
def test_iip3_of_cubic(delay):
    # Equal tones at a matched port give the textbook intercept sqrt(4/3 |a1/a3|)
    levels = (-35.0, -30.0)
    points = {}
    for level in levels:
        port = emf(level) / 2
        wave = cubic_wave([(TX, port, 0.4), (OTHER, port, -1.2)], delay=delay)
        points[level] = two_tone_point(wave)
        assert points[level]["im3_out"] == pytest.approx(0.75 * abs(A3) * port**3, rel=1e-3)
    pair, slope, tried = cubic_pair(points)
    assert pair == levels and slope == pytest.approx(3.0, abs=1e-3) and len(tried) == 1
    want = matched_dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
    for level in levels:
        point = points[level]
        got = oob_iip3(level, point["tx_in"], point["other_in"], point["im3_out"], A1)
        assert got == pytest.approx(want, abs=0.01), f"IIP3 {got:.3f} dBm from {level:g} dBm, want {want:.3f}"


def test_slope_outside_cubic_fails():
    # IM3 that rises 2 dB per dB is refused at every pair and the record keeps each one
    points = {level: {"im3_out": 1e-6 * 10 ** ((level + 40) / 10)} for level in (-45.0, -40.0, -35.0, -30.0, -25.0)}
    assert level_slope((-35.0, -30.0), [points[-35.0]["im3_out"], points[-30.0]["im3_out"]]) == pytest.approx(2.0)
    pair, slope, tried = cubic_pair(points)
    assert pair is None and slope is None
    assert len(tried) == len(txband.PAIRS) and not any(row["cubic"] for row in tried)
    assert all("outside" in row["reason"] for row in tried)

    # 3.25 is outside as well
    points = {-35.0: {"im3_out": 1e-6}, -30.0: {"im3_out": 1e-6 * 10 ** (3.25 * 5 / 20)}}
    assert cubic_pair(points, [(-35.0, -30.0)])[0] is None


def test_second_pair_taken_when_first_is_not_cubic():
    # Cubic up to -35 dBm, steeper above
    def im3(level):
        return 1e-6 * 10 ** (3 * (level + 40) / 20) * (1 + 10 ** ((level + 30) / 2.5))

    points = {level: {"im3_out": im3(level)} for level in (-40.0, -35.0, -30.0)}
    pair, slope, tried = cubic_pair(points)
    assert pair == (-40.0, -35.0)
    assert [row["cubic"] for row in tried] == [False, True]
    assert abs(slope - 3.0) <= 0.2


def blocker_run(level, signal_dbm=-50.0, a1=A1, a3=A3):
    tones = [(RX, emf(signal_dbm) / 2, 0.2)]
    if level is not None:
        tones.append((TX, emf(level) / 2, -0.5))
    return signal_amplitude(cubic_wave(tones, a1, a3, delay=0.13e-9))


def test_blocker_compression_of_cubic():
    # y = a1 x + a3 x^3 with a blocker B and a small signal s: the signal gain is
    # a1 + 3/4 a3 s^2 + 3/2 a3 B^2, so it has lost 1 dB at B^2 = (1 - 10^-0.05) (a1 + 3/4 a3 s^2) / (-3/2 a3)
    s = emf(-50.0) / 2
    blocker = math.sqrt((1 - 10 ** (-1 / 20)) * (A1 + 0.75 * A3 * s**2) / (-1.5 * A3))
    want = matched_dbm(blocker)

    reference = blocker_run(None)
    assert reference == pytest.approx(A1 * s + 0.75 * A3 * s**3, rel=1e-4)
    points = {}
    while (level := next_blocker_level(points, start=-20.0)) is not None:
        points[level] = gain_change_db(blocker_run(level), reference)
    got = compression_level(list(points), list(points.values()))
    assert got == pytest.approx(want, abs=0.05), f"1 dB blocker {got:.3f} dBm, want {want:.3f}"

    # 3 dB steps from the start, then 1 dB steps inside the bracket
    levels = sorted(points)
    assert levels[0] == -20.0 and np.diff(levels).min() == pytest.approx(1.0)
    assert levels[-2] < want < levels[-1] or levels[-3] < want < levels[-2]


def test_blocker_search_steps_down_when_start_is_compressed():
    points = {}
    steps = 0
    while (level := next_blocker_level(points, start=0.0)) is not None:
        port = emf(level) / 2
        points[level] = 20 * math.log10(1 + 1.5 * A3 / A1 * port**2)
        steps += 1
        assert steps < 20
    assert min(points) < -6.17 < max(points)
    assert compression_level(list(points), list(points.values())) == pytest.approx(-6.17, abs=0.05)


def test_blocker_search_limits():
    # No compression up to the top of the range, and compression already at the bottom
    with pytest.raises(ValueError, match="within 1 dB up to"):
        next_blocker_level({3.0: -0.5, 6.0: -0.6})
    with pytest.raises(ValueError, match="search stops"):
        next_blocker_level({-44.0: -2.0})
    with pytest.raises(ValueError, match="highest blocker level"):
        compression_level([-30.0, -27.0], [-0.1, -0.5])
    with pytest.raises(ValueError, match="lowest blocker level"):
        compression_level([-30.0, -27.0], [-1.5, -3.0])


@pytest.mark.parametrize("levels, changes", [
    ([-30.0], [-2.0]),
    ([-30.0, -27.0], [-0.1]),
    ([-30.0, float("nan")], [-0.1, -2.0]),
    ([-30.0, -27.0], [-0.1, float("inf")]),
    ([-30.0, -30.0, -27.0], [-0.1, -0.2, -2.0]),
])
def test_garbled_blocker_points_fail(levels, changes):
    with pytest.raises(ValueError):
        compression_level(levels, changes)


def test_garbled_or_missing_input_fails():
    t = sample_times()
    rfin = 0.01 * np.cos(2 * np.pi * TX * t) + 0.01 * np.cos(2 * np.pi * OTHER * t)

    # Missing vectors
    with pytest.raises(ValueError, match="lacks"):
        two_tone_point({"time": t, "v(rfin)": rfin})
    with pytest.raises(ValueError, match="lacks"):
        signal_amplitude({"time": t, "v(rfin)": rfin})

    # Non-finite samples and a window that misses the blocker's period
    bad = rfin.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(ValueError):
        two_tone_point({"time": t, "v(rfin)": bad, "v(rfout)": rfin})
    with pytest.raises(ValueError, match="every tone present"):
        signal_amplitude({"time": t, "v(rfout)": rfin}, window=(20e-9, 70e-9))

    # A waveform too short for the window
    short = t < 60e-9
    with pytest.raises(ValueError):
        signal_amplitude({"time": t[short], "v(rfout)": rfin[short]})

    # Zero, negative or non-finite products and levels
    with pytest.raises(ValueError):
        oob_iip3(-30.0, 0.01, 0.01, 0.0, 10.0)
    with pytest.raises(ValueError):
        oob_iip3(-30.0, 0.01, -0.01, 1e-6, 10.0)
    with pytest.raises(ValueError):
        oob_iip3(float("nan"), 0.01, 0.01, 1e-6, 10.0)
    with pytest.raises(ValueError):
        gain_change_db(1e-3, 0.0)
    with pytest.raises(ValueError):
        emf(float("inf"))

    # A garbled simulator file
    with pytest.raises(ValueError):
        read_wrdata(CASES / "txband_garbled.txt")


def corner_folder(tmp_path, case):
    shutil.copyfile(CASES / case, tmp_path / "txband.json")
    return tmp_path


def test_record_reads_a_good_corner(tmp_path):
    result, errors = read_corner(corner_folder(tmp_path, "txband_tt.json"))
    assert errors == []
    assert result["blocker"]["p1db_dbm"] == pytest.approx(-16.683, abs=1e-3)
    assert result["two-tone"]["levels_dbm"] == [-35.0, -30.0]


@pytest.mark.parametrize("case", ["txband_nan.json", "txband_truncated.json"])
def test_record_refuses_a_garbled_corner(tmp_path, case):
    result, errors = read_corner(corner_folder(tmp_path, case))
    assert result is None and len(errors) == 1 and "garbled" in errors[0]


def test_record_keeps_a_failed_corner(tmp_path):
    # A corner without a result is written down with the last line of its log
    (tmp_path / "command.log").write_text("op op_c3.txt: M1 4.1 mA\noperating point check failed: M1 carries 4.1 mA\n")
    result, errors = read_corner(tmp_path)
    assert result is None and errors == ["no result (operating point check failed: M1 carries 4.1 mA)"]

    # A corner whose bench gave up on a part keeps its own errors
    failed = json.loads((CASES / "txband_tt.json").read_text())
    failed["errors"] = ["blocker: gain within 1 dB up to 6 dBm"]
    (tmp_path / "txband.json").write_text(json.dumps(failed))
    result, errors = read_corner(tmp_path)
    assert errors == failed["errors"]


def test_record_names_every_failure(tmp_path):
    good, _ = read_corner(corner_folder(tmp_path, "txband_tt.json"))
    results = {corner: good for corner in CORNERS}
    errors = {corner: [] for corner in CORNERS}
    results["ss_cold"], errors["ss_cold"] = None, ["no result (timestep too small)"]
    record = tmp_path / "tx-band.md"
    failed = write_record(record, results, errors, "abc1234", 12.5)
    text = record.read_text()
    assert failed == ["ss_cold"]
    assert "Written by kaolna/txband_record.py" in text and "abc1234" in text
    assert "| ss_cold | failed |" in text and "- ss_cold: no result (timestep too small)" in text
    assert text.count("| -16.68 |") == len(CORNERS) - 1
