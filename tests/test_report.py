"""Figure printing tests."""

import math

import pytest

from kaolna.report import emit, emit_many, emit_table


def test_emit_format(capsys):
    emit("gain_top_db", 18.234512)
    emit("nf_db", 1.5, "dB")
    assert capsys.readouterr().out == "gain_top_db = 18.2345\nnf_db = 1.5 dB\n"


def test_emit_many(capsys):
    emit_many("step_db", [6.0, 5.98])
    assert capsys.readouterr().out == "step_db = 6\nstep_db = 5.98\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_emit_refuses_non_finite(value, capsys):
    with pytest.raises(ValueError):
        emit("gain_top_db", value)
    with pytest.raises(ValueError):
        emit_many("step_db", [6.0, value])
    assert capsys.readouterr().out == "", "nothing printed for a bad value"


def test_emit_many_empty():
    with pytest.raises(ValueError):
        emit_many("step_db", [])


def test_emit_table(capsys):
    emit_table([("step_error_db", 0.5), ("settle_ns", [12.0, 30.5])])
    assert capsys.readouterr().out == "step_error_db = 0.5\nsettle_ns = 12\nsettle_ns = 30.5\n"


@pytest.mark.parametrize("rows", [
    [("step_error_db", 0.5), ("settle_ns", [12.0, math.nan])],
    [("step_error_db", math.inf), ("settle_ns", [12.0])],
    [("step_error_db", 0.5), ("settle_ns", [])],
])
def test_emit_table_prints_nothing_for_one_bad_value(rows, capsys):
    with pytest.raises(ValueError):
        emit_table(rows)
    assert capsys.readouterr().out == ""
