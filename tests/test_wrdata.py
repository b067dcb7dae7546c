"""wrdata reader tests."""

from pathlib import Path

import numpy as np
import pytest

from kaolna.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_real_vectors():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)"], f"names {list(data)}"
    assert np.allclose(data["time"], [0.0, 1e-10, 2e-10])
    assert np.allclose(data["v(out)"], [1e-3, -0.25, 0.25]), f"v(out) {data['v(out)']}"


def test_complex_vectors():
    data = read_wrdata(CASES / "wrdata_ac.txt", complex_names=["frequency", "v(out)"])
    assert np.allclose(data["frequency"], [2.11e9, 2.14e9, 2.17e9])
    assert np.allclose(data["v(out)"], [1.5 - 0.5j, 2.0 + 0.25j, -1.0 + 3.0j]), f"{data['v(out)']}"


def test_complex_column_count_checked():
    # Read as real, the complex file has one column too many
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_ac.txt")


def test_unknown_complex_name():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_tran.txt", complex_names=["v(nokit)"])


@pytest.mark.parametrize("name", [
    "wrdata_token.txt", "wrdata_short_row.txt", "wrdata_nan.txt",
    "wrdata_header_only.txt", "wrdata_empty.txt",
])
def test_bad_files_fail(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_missing_file_fails():
    with pytest.raises((ValueError, FileNotFoundError)):
        read_wrdata(CASES / "absent.txt")


def test_complex_name_written_twice():
    # ngspice repeats the name of a complex vector over its two columns
    data = read_wrdata(CASES / "wrdata_complex_twice.txt", complex_names=["s_1_1"])
    assert data["s_1_1"].shape == (2,)
    assert data["s_1_1"][1] == complex(-1.233051416e-01, -4.845352755e-03)
    assert data["frequency"][0] == 2.11e9
