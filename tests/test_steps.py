"""Gain step tests."""

import numpy as np
import pytest

from kaolna.steps import check_code, code_of_pins, pins, range_db, steps_db, worst, worst_step_error_db

GAINS = {0: np.array([0.0, 1.0]), 1: np.array([6.0, 7.5]), 2: np.array([12.5, 13.0]), 3: np.array([18.0, 19.0])}


def test_steps_order():
    steps = steps_db(GAINS)
    want = [[5.5, 6.0], [6.5, 5.5], [6.0, 6.5]]
    assert np.allclose(steps, want), f"steps {steps}"
    assert np.allclose(range_db(GAINS), [18.0, 18.0])


def test_steps_reversed_codes():
    reversed_gains = {code: GAINS[3 - code] for code in GAINS}
    steps = steps_db(reversed_gains)
    assert np.all(steps < 0), f"steps {steps}"
    assert np.allclose(range_db(reversed_gains), [-18.0, -18.0])


def test_missing_code():
    with pytest.raises(ValueError):
        steps_db({0: [0.0], 1: [6.0], 3: [18.0]})


def test_worst_step_error():
    assert worst_step_error_db(steps_db(GAINS)) == pytest.approx(0.52)
    assert worst_step_error_db([[6.02, 4.0], [7.0, 6.0]]) == pytest.approx(2.02)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0, 0.5], [0.5, 2.0, 3.0, 1.0]])
def test_worst_both_orders(values):
    low, low_at = worst(values, "min")
    high, high_at = worst(values, "max")
    assert (low, high) == (0.5, 3.0), f"{low} {high}"
    assert values[low_at] == 0.5 and values[high_at] == 3.0, f"{low_at} {high_at}"


def test_worst_2d_and_bad_input():
    assert worst([[1.0, 5.0], [0.0, 2.0]], "max") == (5.0, (0, 1))
    for values, kind in (([], "min"), ([1.0, np.nan], "min"), ([1.0], "mean")):
        with pytest.raises(ValueError):
            worst(values, kind)


# Unknown codes, R20

UNKNOWN = [4, -1, 7, 2.5, 3.0, "3", True, None]


@pytest.mark.parametrize("code", UNKNOWN)
def test_unknown_code_refused(code):
    with pytest.raises(ValueError, match="unknown gain code"):
        check_code(code)
    with pytest.raises(ValueError, match="unknown gain code"):
        pins(code)


@pytest.mark.parametrize("code", [4, -1, 2.5, "3"])
def test_steps_refuse_an_extra_code(code):
    # Four good codes and one more: the extra one must not be ignored
    gains = dict(GAINS)
    gains[code] = np.array([30.0, 31.0])
    with pytest.raises(ValueError, match="unknown gain code"):
        steps_db(gains)
    with pytest.raises(ValueError, match="unknown gain code"):
        range_db(gains)


def test_steps_refuse_a_replaced_code():
    gains = {0: GAINS[0], 1: GAINS[1], 2: GAINS[2], 4: GAINS[3]}
    with pytest.raises(ValueError):
        steps_db(gains)


def test_numpy_codes_accepted():
    gains = {np.int64(code): value for code, value in GAINS.items()}
    assert np.allclose(steps_db(gains), [[5.5, 6.0], [6.5, 5.5], [6.0, 6.5]])
    assert check_code(np.int32(2)) == 2


def test_thermometer_pins():
    assert [pins(code) for code in (3, 2, 1, 0)] == [(1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 0, 0)]
    for code in (0, 1, 2, 3):
        assert code_of_pins(*pins(code)) == code


@pytest.mark.parametrize("pattern", [(1, 0, 0), (0, 1, 0), (1, 1, 0), (1, 0, 1), (0, 0, 2), (0, 0, -1)])
def test_other_pin_patterns_refused(pattern):
    with pytest.raises(ValueError):
        code_of_pins(*pattern)
