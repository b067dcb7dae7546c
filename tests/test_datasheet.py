"""Datasheet tests."""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from kaolna import datasheet, post_curves
from kaolna.datasheet import Refused

CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "datasheet_config" / "config.toml"
RUN = CASES / "datasheet_run"
CURVES = CASES / "datasheet_curves"
CORNERS = ["tt", "ss_hot"]
MIXED = {"lna_input": "extracted by the project", "lna_steer": "extracted by the project",
         "lna_bias": "extracted by the project", "lna_drv": "schematic", "lna_load": "schematic",
         "lna_buf": "schematic"}


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def rows_and_figures():
    corners, rows = datasheet.configuration(CONFIG)
    return corners, rows, datasheet.read_values(RUN / "spec" / "values.csv")


# Verdict of a whole run

def test_passed_run_accepted():
    assert datasheet.passed(RUN) == []


@pytest.mark.parametrize("verdict", ["FAIL", "PARTIAL", "ERROR", None, "SIGNOFF PASS"])
def test_run_not_passed_refused(run, verdict):
    report = json.loads((run / "report.json").read_text())
    report["verdict"] = verdict
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(Refused, match="only a run that ended SIGNOFF PASS"):
        datasheet.passed(run)


def open_report(run, pendings):
    report = json.loads((run / "report.json").read_text())
    report["verdict"] = "OPEN"
    items = [{"name": f"cell{index}/RULE", "status": "fail", "text": "rule broken", **({"pending": pending} if pending else {})}
             for index, pending in enumerate(pendings)]
    report["checks"] = {"drc": {"status": "open", "items": items + [{"name": "other", "status": "pass"}]}}
    (run / "report.json").write_text(json.dumps(report))


def test_open_on_tool_rows_alone_accepted(run):
    open_report(run, ["tool: counts the leaves twice", "tool: counts the leaves twice"])
    assert datasheet.passed(run) == ["drc cell0/RULE: tool: counts the leaves twice",
                                     "drc cell1/RULE: tool: counts the leaves twice"]


@pytest.mark.parametrize("pendings", [[], ["not met yet"], ["tool: counts the leaves twice", "not met yet"], [None]])
def test_open_on_other_rows_refused(run, pendings):
    open_report(run, pendings)
    with pytest.raises(Refused, match="not signoff's own fault"):
        datasheet.passed(run)


def test_verdict_text_names_the_tool_rows():
    text = datasheet.verdict_text({"a": [], "b": ["drc x/R: tool: counts twice", "drc y/R: tool: counts twice"]},
                                  {"a": "signoff/kaolna.toml", "b": "signoff/core.toml"})
    assert text.startswith("`signoff run signoff/kaolna.toml` ended SIGNOFF PASS.")
    assert text.endswith("stands in: tool: counts twice.")


@pytest.mark.parametrize("text", ["", "{", "[]", '{"name": "kaolna"}'])
def test_garbled_report_refused(run, text):
    (run / "report.json").write_text(text)
    with pytest.raises(Refused):
        datasheet.passed(run)


def test_missing_report_refused(tmp_path):
    with pytest.raises(Refused, match="no report"):
        datasheet.passed(tmp_path)


# Rows and their figures

def test_configuration():
    corners, rows = datasheet.configuration(CONFIG)
    assert corners == CORNERS
    assert [(row["name"], row["project"]) for row in rows] == [
        ("gain_top", False), ("gain_step", False), ("iip3_top", False), ("power", False),
        ("standby", True), ("wake", True)]


def test_every_figure_present():
    corners, rows, found = rows_and_figures()
    assert datasheet.missing_figures(rows, found, corners) == []
    assert datasheet.at_corner(found, "gain_step", "tt") == [6.23, 5.81, 6.27]


@pytest.mark.parametrize("drop, named", [
    ("gain_top,ss_hot,", "gain_top at ss_hot"),
    ("gain_step,tt sample 2,", "gain_step at tt sample 2"),
    ("power,tt,", "power at tt"),
    ("wake,ss_hot,", "wake at ss_hot"),
])
def test_missing_figure_refused(run, drop, named):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith(drop)))
    corners, rows = datasheet.configuration(CONFIG)
    found = datasheet.read_values(values)
    assert any(named in text for text in datasheet.missing_figures(rows, found, corners))
    sources = {row["name"]: "extracted" for row in rows}
    with pytest.raises(Refused, match=named):
        datasheet.row_table(rows, found, corners, sources)


@pytest.mark.parametrize("line", ["gain_top,tt,nan,dB,layout\n", "gain_top,tt,x,dB,layout\n"])
def test_garbled_figure_refused(run, line):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + line)
    with pytest.raises(Refused):
        datasheet.read_values(values)


def test_row_table():
    corners, rows, found = rows_and_figures()
    sources = {row["name"]: datasheet.row_source(RUN, row) for row in rows}
    lines = datasheet.row_table(rows, found, corners, sources).splitlines()
    assert lines[0] == "| Row | Limit | Unit | tt | ss_hot | Source |"
    assert lines[2] == "| gain_top | ≥ 16 | dB | 19.37 | 18.20 | extracted and schematic |"
    assert lines[3] == ("| gain_step | ≥ 4.5 and ≤ 7.5 | dB | 5.81 to 6.27 | 5.90 to 6.10 "
                        "| extracted and schematic |")
    assert lines[4] == "| iip3_top | ≥ -12 | dBm | -6.90 | -7.40 | model |"
    assert lines[5] == "| power | ≤ 14 | mW | 12.10 | not run | extracted |"
    assert lines[6] == "| standby (project) | ≤ 20 | uA | 0.04 | 0.23 | extracted and schematic |"


# Sources from the runs' cells.spice

def test_cell_sources():
    assert datasheet.cell_sources(CURVES / "spec" / "curves" / "tt" / "cells.spice") == MIXED
    assert datasheet.cell_sources(RUN / "spec" / "power" / "tt" / "cells.spice") == {
        "lna_bias": "extracted by the project"}


def test_source_follows_the_record(run):
    # Every cell of the power bench's record turned to a schematic
    path = run / "spec" / "power" / "tt" / "cells.spice"
    path.write_text(path.read_text().replace("* lna_bias, extracted by the project\n", ""))
    assert datasheet.cell_sources(path) == {"lna_bias": "schematic"}
    row = {"name": "power", "figure": "power.pdc_mw"}
    assert datasheet.row_source(run, row) == "schematic"

    # A Magic extraction counts as extracted
    path.write_text(path.read_text().replace("* lna_bias\n", "* lna_bias, extracted by Magic\n"))
    assert datasheet.row_source(run, row) == "extracted"


def test_model_figures_are_model():
    row = {"name": "model_gain", "figure": "model.gain_error_db"}
    assert datasheet.row_source(RUN, row) == "model"
    row = {"name": "gain_top", "figure": "gain.gain_top_db"}
    assert datasheet.row_source(RUN, row) == "extracted and schematic"


def test_source_changed_between_folders_refused(run):
    path = run / "spec" / "gain" / "tt_sample_2" / "cells.spice"
    path.write_text(path.read_text().replace("* lna_steer, extracted by the project\n", ""))
    with pytest.raises(Refused, match="lna_steer is extracted by the project in one run of bench gain"):
        datasheet.bench_sources(run, "gain")


@pytest.mark.parametrize("text", [
    "", "* lna_input\n.subckt lna_input a b\n.ends\n",
    "* The cells of bench gain\n* lna_input, extracted by the project\n",
    "* The cells of bench gain\n",
])
def test_garbled_cells_refused(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(Refused):
        datasheet.cell_sources(path)


def test_bench_without_record_refused(run):
    with pytest.raises(Refused, match="no cells.spice of bench loop"):
        datasheet.row_source(run, {"name": "bias_loop_pm", "figure": "loop.loop_pm_deg"})


def test_netlist_table():
    lines = datasheet.netlist_table({"whole": RUN}).splitlines()
    assert lines[0] == "| Cell | whole |"
    assert "| lna_input | extracted by the project |" in lines and "| lna_buf | schematic |" in lines


# Operating modes from the curves bench

def test_modes_tables():
    figures = datasheet.curve_figures(CURVES, ["tt"])
    tables = datasheet.modes_tables(figures, ["tt"])
    gain, nf = tables["gain"].splitlines(), tables["nf"].splitlines()
    assert gain[0] == "| gc2 gc1 gc0 | Units | Code | tt |"
    assert gain[2] == "| 1 1 1 | 8 | 3 | 19.37 to 19.53 |"
    assert gain[6] == "| 0 1 1 | 4 | 2 | 13.24 to 13.32 |"
    assert gain[7] == "| 0 1 0 | 3 | none | 10.81 to 10.88 |"
    assert nf[2] == "| 1 1 1 | 8 | 3 | 2.02 to 2.04 |"
    assert nf[9] == "| 0 0 0 | 1 | 0 | 9.73 to 9.91 |"
    assert len(gain) == len(nf) == 10
    assert tables["s11"] == "-19.6"


def test_modes_missing_pattern_refused(tmp_path):
    folder = tmp_path / "spec" / "curves" / "ss_hot"
    folder.mkdir(parents=True)
    log = (CURVES / "spec" / "curves" / "tt" / "post.log").read_text()
    (folder / "post.log").write_text("".join(line for line in log.splitlines(keepends=True)
                                             if "_k5_" not in line))
    with pytest.raises(Refused, match="gain_k5_min_db"):
        datasheet.curve_figures(tmp_path, ["ss_hot"])
    with pytest.raises(Refused, match="no output"):
        datasheet.curve_figures(tmp_path, ["tt"])


def test_rest_levels():
    assert datasheet.rest_levels(CURVES, ["tt"]) == {"rfout_tt": "0.60", "rfout_least": "0.60", "ibias_tt": "0.47"}


def test_standby_table():
    corners, rows, found = rows_and_figures()
    lines = datasheet.standby_table(found, corners).splitlines()
    assert lines[2:] == ["| tt | 0.045 | 0.40 |", "| ss_hot | 0.226 | 0.53 |"]
    found["wake"].pop("ss_hot")
    with pytest.raises(Refused, match="ss_hot"):
        datasheet.standby_table(found, corners)


# Curves bench post script on a recorded run at tt, cut to the band

@pytest.fixture
def curves_run(monkeypatch, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CURVES / "spec" / "curves" / "tt", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr("kaolna.opcheck.MACRO", CASES / "fine_coils.spice")
    return folder


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_post_curves(curves_run, capsys):
    post_curves.main()
    printed = figures(capsys.readouterr().out)
    recorded = figures((curves_run / "post.log").read_text())
    assert len(printed) == 40 and printed.keys() == recorded.keys()
    assert all(printed[name] == pytest.approx(recorded[name], abs=1e-4) for name in printed)


def test_post_curves_missing_noise(curves_run, capsys):
    (curves_run / "noise_k3.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post_curves.main()
    assert figures(capsys.readouterr().out) == {}


def test_post_curves_band_point_missing(curves_run, capsys):
    for name in ("curve_k6.txt", "noise_k6.txt"):
        path = curves_run / name
        path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                                if "2.150000000e+09" not in line))
    with pytest.raises(SystemExit, match="6 units: no single point at 2150 MHz"):
        post_curves.main()
    assert figures(capsys.readouterr().out) == {}


def test_band_figures():
    frequency = np.linspace(2.1e9, 2.18e9, 9)
    found = {"frequency": frequency, "gain_db": np.arange(9.0), "nf_db": 10 - np.arange(9.0),
             "zin": np.full(9, 60 + 0j)}
    figures_found = post_curves.band_figures(found)
    assert (figures_found[("gain", "min")], figures_found[("gain", "max")]) == (1.0, 7.0)
    assert (figures_found[("nf", "min")], figures_found[("nf", "max")]) == (3.0, 9.0)
    found["zin"][4] = -1 + 0j
    with pytest.raises(ValueError, match="positive real part"):
        post_curves.band_figures(found)


def test_pin_map_from_lef(tmp_path):
    lef = tmp_path / "core.lef"
    lef.write_text("MACRO kaolna_core\n  ORIGIN 0.000 6.000 ;\n  SIZE 522.000 BY 454.440 ;\n  PIN rfg\n    PORT\n"
                   "      LAYER TopMetal2 ;\n        RECT 372.0 2.0 432.0 62.0 ;\n    END\n  END rfg\n  PIN vss\n    PORT\n"
                   "      LAYER Metal5 ;\n        RECT 520.8 103.0 522.0 105.0 ;\n    END\n  END vss\n  PIN gc0\n    PORT\n"
                   "      LAYER Metal3 ;\n        RECT 314.96 -6.0 315.16 108.91 ;\n    END\n  END gc0\n  OBS\n"
                   "      LAYER Metal1 ;\n        RECT 0 0 522 454 ;\n  END\nEND kaolna_core\n")
    table, size, span = datasheet.pin_table(lef)
    print(table)
    assert span == "x 0 to 522 and y −6 to 448.44"
    assert "| rfg | TopMetal2 | inside | centre (402.0, 32.0) |" in table
    assert "| vss | Metal5 | right edge | y 103.00 to 105.00 |" in table
    assert "| gc0 | Metal3 | bottom edge | x 314.96 to 315.16 |" in table
    assert size == "522.0 × 454.44 µm (0.2372 mm²)"


@pytest.mark.parametrize("text", ["", "MACRO x\n  PIN a\n  END a\n", "MACRO x\n  SIZE 1 BY 1 ;\n  PIN a\n LAYER M1 ;\n RECT 0 0 x 1 ;\n  END a\n"])
def test_pin_map_refuses_a_broken_lef(tmp_path, text):
    lef = tmp_path / "core.lef"
    lef.write_text(text)
    with pytest.raises(datasheet.Refused):
        datasheet.pin_table(lef)


def test_pin_map_refuses_a_missing_lef(tmp_path):
    with pytest.raises(datasheet.Refused):
        datasheet.pin_table(tmp_path / "none.lef")
