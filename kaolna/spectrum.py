"""Tone phasors from transient waveforms."""

import numpy as np
from scipy.interpolate import CubicSpline

from kaolna import freq

MIN_SAMPLES_PER_PERIOD = 8
GRID_SAMPLES_PER_PERIOD = 32


def tone_phasors(t, v, freqs, window=None):
    """Complex peak amplitudes P, with v(t) = sum Re(P exp(j 2 pi f t)).

    Phases refer to t = 0, not to the window start.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise ValueError("t and v must be 1-D of equal length, at least 4 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(freqs))):
        raise ValueError("non-finite input")
    if np.any(np.diff(t) < 0.0):
        raise ValueError("time is not monotonic")
    if np.any(freqs < 0.0):
        raise ValueError("negative frequency")
    t0, t1 = (t[0], t[-1]) if window is None else (float(window[0]), float(window[1]))
    span = t1 - t0

    # Check the window
    slack = 1e-9 * span
    if span <= 0.0 or t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window {t0:g}-{t1:g} s outside the data {t[0]:g}-{t[-1]:g} s")
    cycles = freqs * span
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise ValueError("window is not a whole number of periods of every frequency")

    # Drop repeated time points, keeping the last value
    keep = np.append(np.diff(t) > 0.0, True)
    t, v = t[keep], v[keep]

    # Check the sampling density over the window
    first = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, t1, side="left")), len(t) - 1)
    step = np.max(np.diff(t[first:last + 1]))
    fmax = freqs.max()
    if fmax > 0.0 and 1.0 / (fmax * step) < MIN_SAMPLES_PER_PERIOD:
        raise ValueError(
            f"largest time step {step:g} s gives fewer than {MIN_SAMPLES_PER_PERIOD} "
            f"samples per period at {fmax:g} Hz"
        )

    # Resample onto a uniform grid over [t0, t1)
    lower = max(first - 3, 0)
    upper = min(last + 4, len(t))
    spline = CubicSpline(t[lower:upper], v[lower:upper])
    count = max(last - first + 1, int(np.ceil(GRID_SAMPLES_PER_PERIOD * fmax * span)), 16)
    grid = t0 + span * np.arange(count) / count
    samples = spline(grid)

    # Take the DFT bins
    kernel = np.exp(-2j * np.pi * np.outer(freqs, grid))
    phasors = 2.0 * (kernel @ samples) / count
    phasors[freqs == 0.0] /= 2.0
    return phasors


def cycle_phasors(t, v, frequency, stop, count):
    """Complex peak amplitude at frequency over each of count whole cycles ending at stop.

    Returns the start time of each cycle, earliest first, and its phasor, with
    phases referred to t = 0. The mean of the phasors is the phasor of the
    whole span, so an envelope and a window read from it agree.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    frequency = float(frequency)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise ValueError("t and v must be 1-D of equal length, at least 4 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(frequency) and np.isfinite(stop)):
        raise ValueError("non-finite input")
    if np.any(np.diff(t) < 0.0):
        raise ValueError("time is not monotonic")
    if frequency <= 0.0 or int(count) != count or count < 1:
        raise ValueError("frequency must be positive and count a positive whole number")
    period = 1.0 / frequency
    start = stop - count * period

    # Check the span
    slack = 1e-9 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"cycles {start:g}-{stop:g} s outside the data {t[0]:g}-{t[-1]:g} s")

    # Drop repeated time points, keeping the last value
    keep = np.append(np.diff(t) > 0.0, True)
    t, v = t[keep], v[keep]

    # Check the sampling density over the span
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")), len(t) - 1)
    step = np.max(np.diff(t[first:last + 1]))
    if period / step < MIN_SAMPLES_PER_PERIOD:
        raise ValueError(f"largest time step {step:g} s gives fewer than {MIN_SAMPLES_PER_PERIOD} "
                         f"samples per period at {frequency:g} Hz")

    # Resample every cycle on the same uniform grid and take its DFT bin
    lower = max(first - 3, 0)
    upper = min(last + 4, len(t))
    spline = CubicSpline(t[lower:upper], v[lower:upper])
    per = GRID_SAMPLES_PER_PERIOD
    grid = start + period * np.arange(count * per) / per
    samples = spline(grid).reshape(count, per)
    kernel = np.exp(-2j * np.pi * frequency * grid).reshape(count, per)
    phasors = 2.0 * (samples * kernel).sum(axis=1) / per
    return start + period * np.arange(count), phasors


def _wrap(angle):
    return (angle + np.pi) % (2.0 * np.pi) - np.pi


def two_tone_products(t, vin, vout, f1, f2, window, balance_tol=0.05):
    """Signed two-tone amplitudes for fit_a1_a3.

    The circuit is taken as a constant phase and a pure delay, both estimated
    from the two fundamentals. Only the part of the constant phase within
    +-90 degrees is removed, so an inversion stays in the sign of a1. The
    sign is ambiguous when the constant phase is near 90 degrees, and
    phase_error_deg shows how far the referred products sit from the real axis.
    """
    f_low, f_high = sorted((float(f1), float(f2)))
    if freq.same(f_low, f_high):
        raise ValueError("the two tones must differ")
    im3_low_freq = 2.0 * f_low - f_high
    im3_high_freq = 2.0 * f_high - f_low
    if im3_low_freq <= 0.0:
        raise ValueError("lower IM3 product falls at or below DC")

    # Measure input and output phasors
    tone_in = tone_phasors(t, vin, [f_low, f_high], window)
    tone_out = tone_phasors(t, vout, [f_low, f_high, im3_low_freq, im3_high_freq], window)
    amp_low, amp_high = np.abs(tone_in)
    if min(amp_low, amp_high) <= 0.0:
        raise ValueError("an input tone is missing")
    if abs(amp_low - amp_high) > balance_tol * max(amp_low, amp_high):
        raise ValueError(f"input tones unbalanced: {amp_low:g} and {amp_high:g}")
    phase_low, phase_high = np.angle(tone_in)

    # Estimate the circuit delay and constant phase
    response = tone_out[:2] / tone_in
    turn = _wrap(np.angle(response[1]) - np.angle(response[0]))
    delay = -turn / (2.0 * np.pi * (f_high - f_low))
    constant = _wrap(np.angle(response[0]) + 2.0 * np.pi * f_low * delay)
    if abs(constant) > np.pi / 2.0:
        constant = _wrap(constant - np.pi)

    # Refer fundamentals to phi1 or phi2 and IM3 to 2 phi1 - phi2, all through the same circuit phase
    references = [phase_low, phase_high, 2.0 * phase_low - phase_high, 2.0 * phase_high - phase_low]
    out_freqs = np.array([f_low, f_high, im3_low_freq, im3_high_freq])
    referred = tone_out * np.exp(-1j * (np.array(references) + constant - 2.0 * np.pi * out_freqs * delay))
    signed = np.copysign(np.abs(referred), referred.real)

    # Report how far the products sit from the real axis
    residual = np.angle(referred * np.sign(referred.real + (referred.real == 0.0)))
    return {
        "amp_in": float((amp_low + amp_high) / 2.0),
        "fund_out": float(np.mean(signed[:2])),
        "im3_low": float(signed[2]),
        "im3_high": float(signed[3]),
        "delay_s": float(delay),
        "phase_error_deg": float(np.degrees(np.max(np.abs(residual)))),
    }


def tone_amplitudes(t, v, freqs, window, present=()):
    """Peak amplitudes at freqs, from a window that is coherent with every tone in the signal.

    A large tone that the window does not hold a whole number of times leaks into
    the bins of small ones, so the window must also fit every tone in present.
    """
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    present = np.atleast_1d(np.asarray(present, dtype=float))
    if freqs.size == 0:
        raise ValueError("no frequency to read")
    if window is None or len(window) != 2:
        raise ValueError("a window (start, stop) is needed")
    if not (np.all(np.isfinite(present)) and np.all(np.isfinite(window))):
        raise ValueError("non-finite tone or window")

    # Check the window against the tones that are there but not read
    cycles = present * (float(window[1]) - float(window[0]))
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise ValueError("window is not a whole number of periods of every tone present")
    return np.abs(tone_phasors(t, v, freqs, window))
