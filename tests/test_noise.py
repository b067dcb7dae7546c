"""Noise figure tests."""

from pathlib import Path

import numpy as np
import pytest

from kaolna.noise import BOLTZMANN, code_of_run, nf_db
from kaolna.sim import figure_count, noise_run_folder

CASES = Path(__file__).parent / "cases"

SOURCE_TERM = 4 * BOLTZMANN * 290.0 * 50.0


def test_noiseless_amplifier():
    gain = np.array([2.0, 5.0 + 1.0j])
    nf = nf_db(SOURCE_TERM * np.abs(gain) ** 2, gain, source_noise_included=True)
    assert np.allclose(nf, 0.0, atol=1e-9), f"NF {nf}"


def test_three_db():
    # Amplifier noise equal to the amplified source term doubles the noise
    gain = np.array([3.0, -4.0j])
    onoise = SOURCE_TERM * np.abs(gain) ** 2
    nf = nf_db(onoise, gain)
    assert np.allclose(nf, 10 * np.log10(2.0)), f"NF {nf}"
    nf = nf_db(2 * onoise, gain, source_noise_included=True)
    assert np.allclose(nf, 10 * np.log10(2.0)), f"NF {nf}"


def test_known_ratio():
    nf = nf_db(3 * SOURCE_TERM * 100.0, 10.0)
    assert nf == pytest.approx(10 * np.log10(4.0)), f"NF {nf}"


def test_resistance_and_temperature_used():
    onoise = 4 * BOLTZMANN * 300.0 * 75.0
    assert nf_db(onoise, 1.0, rs=75.0, t0=300.0) == pytest.approx(10 * np.log10(2.0))


@pytest.mark.parametrize("onoise, gain", [
    (0.0, 1.0), (-1e-18, 1.0), (np.nan, 1.0), (1e-18, 0.0), (1e-18, np.inf),
])
def test_bad_input(onoise, gain):
    with pytest.raises(ValueError):
        nf_db(onoise, gain)


def test_below_one_fails():
    with pytest.raises(ValueError):
        nf_db(0.5 * SOURCE_TERM, 1.0, source_noise_included=True)


def test_code_from_pins():
    assert code_of_run(CASES / "noise_code2") == 2


def test_code_refuses_pin_between_levels():
    with pytest.raises(ValueError, match="neither low nor high"):
        code_of_run(CASES / "noise_pin_between")


def test_noise_run_folder_takes_only_one(tmp_path):
    (tmp_path / "spec" / "noise" / "tt_code_0.0").mkdir(parents=True)
    assert noise_run_folder(tmp_path, "tt").name == "tt_code_0.0"
    (tmp_path / "spec" / "noise" / "tt_code_1.0").mkdir()
    with pytest.raises(SystemExit):
        noise_run_folder(tmp_path, "tt")


def test_figure_count_reads_values(tmp_path):
    (tmp_path / "spec").mkdir()
    assert figure_count(tmp_path, "nf_top") == 0
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "nf_top,tt code=0.0,11.3268,dB,schematic\n"
        "nf_top,tt code=0.0,11.3534,dB,schematic\n"
        "nf_top_stretch,tt code=0.0,11.3268,dB,schematic\n")
    assert figure_count(tmp_path, "nf_top") == 2
