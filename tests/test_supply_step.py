"""Supply step bench tests."""

import numpy as np
import pytest

from kaolna.post_supply_step import AFTER, BEFORE, STEP, response, settling


def damped(time, change, ringing, tau=20e-9, period=60e-9):
    """A step of the given net change at STEP with one damped swing of the given relative size."""
    after = np.clip(time - STEP, 0.0, None)
    swing = ringing * np.exp(-after / tau) * np.sin(2 * np.pi * after / period)
    return 1.0 + np.where(time >= STEP, change * (1 - np.exp(-after / tau)) + change * swing, 0.0)


TIME = np.linspace(0.0, AFTER[1], 40001)


def test_plain_step_has_no_overshoot_and_settles():
    values = damped(TIME, 2e-3, 0.0)
    change, peak, over, crossings = response(TIME, values)
    assert change == pytest.approx(2e-3, rel=1e-3) and peak == pytest.approx(2e-3, rel=1e-3)
    assert over == pytest.approx(0.0, abs=1e-6) and crossings == 0
    # The change is 0.2% of the level, so the level is within 1% of its final value at once
    assert settling(TIME, values) == 0.0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ringing_step_overshoots_in_both_directions(sign):
    values = damped(TIME, sign * 2e-3, 3.0)
    change, peak, over, crossings = response(TIME, values)
    assert np.sign(change) == sign and over > 0.3 and crossings >= 2 and peak > abs(change)


def test_no_net_change_fails():
    with pytest.raises(ValueError, match="no net change"):
        response(TIME, np.ones_like(TIME))


def test_run_too_short_fails():
    short = TIME[TIME < BEFORE[0]]
    with pytest.raises(ValueError, match="outside the run"):
        response(short, np.ones_like(short))
