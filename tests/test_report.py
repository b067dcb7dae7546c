"""Figure printing tests."""

import math

import pytest

from kaolna.report import emit, emit_many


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
