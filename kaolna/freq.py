"""Frequency comparisons with a tolerance."""

import numpy as np

# Relative tolerance of every frequency comparison. A Touchstone file in GHz
# that stores 2.17 as 2.1699999999 is 4.6e-11 low after scaling; the band
# grid is 10 MHz, 4.6e-3 of 2.17 GHz, so 1e-6 takes rounding and no neighbour.
RTOL = 1e-6


def _slack(bound):
    return RTOL * np.abs(np.asarray(bound, dtype=float))


def same(a, b):
    """Element-wise a == b within the tolerance."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    return np.abs(a - b) <= RTOL * np.maximum(np.abs(a), np.abs(b))


def at_least(f, bound):
    """Element-wise f >= bound within the tolerance."""
    return np.asarray(f, dtype=float) >= bound - _slack(bound)


def at_most(f, bound):
    """Element-wise f <= bound within the tolerance."""
    return np.asarray(f, dtype=float) <= bound + _slack(bound)
