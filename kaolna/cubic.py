"""Cubic nonlinearity products."""

# Products of y = a1 x + a2 x^2 + a3 x^3 follow RF Receiver Systems for
# W-CDMA Technology, section 5.1.2. Every amplitude is a peak amplitude.

import numpy as np


def harmonics(a1, a2, a3, amp):
    return {
        "dc": a2 * amp**2 / 2.0,
        "fund": a1 * amp + 0.75 * a3 * amp**3,
        "hd2": a2 * amp**2 / 2.0,
        "hd3": a3 * amp**3 / 4.0,
    }


def two_tone(a1, a2, a3, amp):
    return {
        "dc": a2 * amp**2,
        "fund": a1 * amp + 2.25 * a3 * amp**3,
        "im2": a2 * amp**2,
        "im3": 0.75 * a3 * amp**3,
        "hd2": a2 * amp**2 / 2.0,
        "hd3": a3 * amp**3 / 4.0,
    }


def _levels(amps, *series):
    amps = np.atleast_1d(np.asarray(amps, dtype=float))
    arrays = [np.atleast_1d(np.asarray(values, dtype=float)) for values in series]
    if amps.ndim != 1 or len(amps) < 2:
        raise ValueError("at least two tone levels are needed")
    if any(values.shape != amps.shape for values in arrays):
        raise ValueError("amplitude and product counts differ")
    if not all(np.all(np.isfinite(values)) for values in [amps, *arrays]):
        raise ValueError("non-finite input")
    if np.any(amps <= 0.0):
        raise ValueError("tone amplitudes must be positive")
    return amps, arrays


def refer_to_fundamental(fund, im3):
    """Fundamental and IM3 of each level with the fundamental made positive.

    The sign that a two-tone reading gives a product follows the circuit's phase
    at the tones, and near 90 degrees it turns between levels for both products
    together. Only IM3's sign against the fundamental's at the same level tells
    compression from expansion, so each level is referred to its own fundamental.
    """
    fund = np.atleast_1d(np.asarray(fund, dtype=float))
    im3 = np.atleast_1d(np.asarray(im3, dtype=float))
    if fund.shape != im3.shape:
        raise ValueError("fundamental and IM3 counts differ")
    if np.any(fund == 0.0) or not np.all(np.isfinite(fund)):
        raise ValueError("a fundamental is zero or not finite, so its sign is undecided")
    sign = np.sign(fund)
    return fund * sign, im3 * sign


def _same_signs(fund, im3):
    """Refuse products whose sign changes between levels: that is not a cubic."""
    if np.any(fund == 0.0) or np.any(im3 == 0.0):
        raise ValueError("a product is zero, so its sign is undecided")
    if np.any(np.sign(fund) != np.sign(fund[0])):
        raise ValueError(f"fundamental changes sign between levels: {fund.tolist()}")
    # IM3 relative to the fundamental's sign
    relative = np.sign(im3) * np.sign(fund)
    if np.any(relative != relative[0]):
        raise ValueError(f"IM3 changes sign between levels: {im3.tolist()}")


def fit_a1_a3(amps, fund, im3):
    amps, (fund, im3) = _levels(amps, fund, im3)
    _same_signs(fund, im3)

    # Build the two row groups
    zeros = np.zeros_like(amps)
    matrix = np.vstack([
        np.column_stack([amps, 2.25 * amps**3]),
        np.column_stack([zeros, 0.75 * amps**3]),
    ])
    target = np.concatenate([fund, im3])

    # Weight each row by its own magnitude, because the fundamental rows are
    # 40 dB or more above the IM3 rows and would otherwise set a3 alone.
    scale = np.abs(target)
    for group in (slice(0, len(amps)), slice(len(amps), None)):
        fallback = np.sqrt(np.mean(scale[group] ** 2))
        scale[group] = np.where(scale[group] > 0.0, scale[group], fallback)
    if np.any(scale == 0.0):
        scale[scale == 0.0] = np.sqrt(np.mean(fund**2))
    if np.any(scale == 0.0):
        raise ValueError("fundamental output is zero at every level")

    # Solve with unit-scaled columns
    weighted = matrix / scale[:, None]
    columns = np.abs(weighted).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(weighted / columns, target / scale, rcond=None)
    if rank < 2:
        raise ValueError("levels do not determine a1 and a3")
    a1, a3 = solution / columns
    return float(a1), float(a3)


def im3_slope(amps, im3):
    amps, (im3,) = _levels(amps, im3)
    if np.any(im3 == 0.0):
        raise ValueError("IM3 amplitude is zero")
    if np.any(np.sign(im3) != np.sign(im3[0])):
        raise ValueError(f"IM3 changes sign between levels: {im3.tolist()}")
    if np.ptp(amps) == 0.0:
        raise ValueError("a slope needs two different levels")
    slope, _ = np.polyfit(20.0 * np.log10(amps), 20.0 * np.log10(np.abs(im3)), 1)
    return float(slope)


def iip3_amplitude(a1, a3):
    if not (np.isfinite(a1) and np.isfinite(a3)):
        raise ValueError("non-finite coefficient")
    if a3 == 0.0:
        raise ValueError("a3 is zero, IIP3 is undefined")
    return float(np.sqrt(4.0 / 3.0 * abs(a1 / a3)))


def available_power_dbm(v_port_peak, zin, rs=50.0):
    zin = complex(zin)
    if not (np.isfinite(v_port_peak) and np.isfinite(zin) and np.isfinite(rs)):
        raise ValueError("non-finite input")
    if v_port_peak <= 0.0 or rs <= 0.0 or zin == 0.0:
        raise ValueError("port voltage and source resistance must be positive, zin non-zero")
    # A negative input resistance gives power back, so available power means nothing
    if zin.real < 0.0:
        raise ValueError(f"input impedance {zin:g} has a negative real part")

    # Refer the port voltage back to the source EMF
    source = v_port_peak * (zin + rs) / zin
    power = abs(source) ** 2 / (8.0 * rs)
    return float(10.0 * np.log10(power / 1e-3))


def iip3_dbm(a1, a3, zin, rs=50.0):
    return available_power_dbm(iip3_amplitude(a1, a3), zin, rs)
