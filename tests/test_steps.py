"""Gain step tests."""

import numpy as np
import pytest

from kaolna.steps import range_db, steps_db, worst, worst_step_error_db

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
