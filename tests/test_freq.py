"""Frequency tolerance tests (R20)."""

import numpy as np
import pytest

from kaolna import freq
from kaolna.spectrum import two_tone_products

EDGE = 2.17e9


def test_rounded_edge_counts_as_the_edge():
    stored = 2.1699999999 * 1e9
    assert freq.same(stored, EDGE) and freq.same(EDGE, stored)
    assert freq.at_least(stored, EDGE) and freq.at_most(EDGE, stored)
    assert freq.at_most(stored * (1 + 2e-10), EDGE) and freq.at_least(EDGE * (1 - 2e-10), EDGE)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tolerance_is_one_ppm_on_both_sides(sign):
    near = EDGE * (1 + sign * 0.6e-6)
    far = EDGE * (1 + sign * 1.5e-6)
    assert freq.same(near, EDGE) and freq.same(EDGE, near)
    assert not freq.same(far, EDGE) and not freq.same(EDGE, far)
    if sign > 0:
        assert freq.at_most(near, EDGE) and not freq.at_most(far, EDGE)
        assert freq.at_least(far, EDGE)
    else:
        assert freq.at_least(near, EDGE) and not freq.at_least(far, EDGE)
        assert freq.at_most(far, EDGE)


def test_element_wise():
    got = freq.at_least([2.11e9 * (1 - 2e-6), 2.11e9 * (1 - 2e-10), 2.14e9], 2.11e9)
    assert got.tolist() == [False, True, True]


def test_equal_tones_within_tolerance_fail():
    t = np.arange(0, 60e-9, 1e-11)
    x = np.cos(2 * np.pi * 2.14e9 * t)
    with pytest.raises(ValueError, match="tones must differ"):
        two_tone_products(t, x, x, 2.14e9, 2.14e9 * (1 + 1e-10), (10e-9, 60e-9))
