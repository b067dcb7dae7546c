"""Bias summary tests."""

from pathlib import Path

import pytest

from kaolna.opsummary import lines, summarize

CASES = Path(__file__).parent / "cases"


def test_ranges_and_least_margins_over_samples():
    corners = summarize(CASES / "opsummary")
    assert set(corners) == {"tt", "ff_hot"}
    tt = corners["tt"]
    assert tt["runs"] == 2 and min(tt["m1"]) == 5.612 and max(tt["m1"]) == 6.040
    assert min(tt["follower"]) == 2.990 and max(tt["follower"]) == 3.102
    assert tt["margins"] == {"Mprep": 107, "Mpbn": 64, "Mrc": 150}


def test_negative_margin_and_bench_without_m1():
    text = lines(summarize(CASES / "opsummary"))
    assert text[0] == "ff_hot: 1 runs, least bias-loop margin -12 mV (Mbs)"
    assert text[1].startswith("tt: 2 runs, M1 5.612 to 6.040 mA, follower 2.990 to 3.102 mA") and text[1].endswith("64 mV (Mpbn)")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        summarize(tmp_path)
