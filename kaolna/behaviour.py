"""Behavioural model fits."""

import math

import numpy as np
from scipy.optimize import least_squares

from kaolna import steps

# Frequency at which the model's a1 holds, midway between the two tones
FREF = 2.13e9

# IM3 must rise this many dB per dB of input, within the tolerance
SLOPE = 3.0
SLOPE_TOLERANCE = 0.2

# Search bounds of the tank band-pass
F0_BOUNDS = (1.5e9, 3.0e9)
Q_BOUNDS = (0.5, 30.0)


def _band(freqs, values, complex_values=False):
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    values = np.atleast_1d(np.asarray(values, dtype=complex if complex_values else float))
    if freqs.ndim != 1 or freqs.shape != values.shape:
        raise ValueError("frequency and value counts differ")
    if len(freqs) < 3:
        raise ValueError("at least three frequencies are needed")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite input")
    if np.any(freqs <= 0.0) or np.any(np.diff(freqs) <= 0.0):
        raise ValueError("frequencies must be positive and increasing")
    return freqs, values


def check_slope(slope, code):
    """Refuse an IM3 slope outside 3 +/- 0.2 dB/dB: the levels are then not in the cubic region."""
    if not math.isfinite(slope) or abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise ValueError(f"code {code}: IM3 slope {slope:.3f} dB/dB is outside {SLOPE} +/- {SLOPE_TOLERANCE}")


def series_rlc(freqs, r, l, c):
    omega = 2.0 * np.pi * np.asarray(freqs, dtype=float)
    return r + 1j * (omega * l - 1.0 / (omega * c))


def fit_series_rlc(freqs, zin):
    """Series R, L and C whose impedance fits zin over the band.

    R is the mean resistance. L and C come from a linear fit of the
    reactance, X = w L - 1/(w C); a negative element means the input is no
    series resonator in this band and is refused.
    """
    freqs, zin = _band(freqs, zin, complex_values=True)
    omega = 2.0 * np.pi * freqs
    resistance = float(np.mean(zin.real))
    if resistance <= 0.0:
        raise ValueError(f"input resistance {resistance:g} ohm is not positive")

    # Fit the reactance with w and -1/w columns
    matrix = np.column_stack([omega, -1.0 / omega])
    scale = np.abs(matrix).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, zin.imag, rcond=None)
    if rank < 2:
        raise ValueError("reactance does not determine L and C")
    inductance, elastance = solution / scale
    if inductance <= 0.0 or elastance <= 0.0:
        raise ValueError(f"reactance fit gives L = {inductance:g} H and 1/C = {elastance:g} 1/F, not a series resonator")
    return resistance, float(inductance), float(1.0 / elastance)


def band_pass(freqs, f0, q):
    """Second-order band-pass of unit peak gain, (s w0/Q) / (s^2 + s w0/Q + w0^2)."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    w0 = 2.0 * np.pi * f0
    return (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def band_pass_db(freqs, f0, q, fref=FREF):
    """Band-pass gain in dB relative to its gain at fref, as the model applies it to a1."""
    return 20.0 * np.log10(np.abs(band_pass(freqs, f0, q)) / np.abs(band_pass(fref, f0, q)))


def fit_band_pass(freqs, gain_db, fref=FREF):
    """Centre and Q of the band-pass whose shape fits gain_db over the band.

    The level is a free offset, so only the shape is fitted. Returns f0, Q
    and the largest residual in dB.
    """
    freqs, gain_db = _band(freqs, gain_db)

    def residual(x):
        shape = band_pass_db(freqs, x[0] * 1e9, x[1], fref)
        offset = np.mean(gain_db - shape)
        return shape + offset - gain_db

    # Start from each side of the band, since the shape alone leaves the side open
    best = None
    for start in (1.9, 2.14, 2.4):
        result = least_squares(residual, x0=[start, 4.0],
                               bounds=([F0_BOUNDS[0] / 1e9, Q_BOUNDS[0]], [F0_BOUNDS[1] / 1e9, Q_BOUNDS[1]]))
        if best is None or result.cost < best.cost:
            best = result
    worst = float(np.max(np.abs(residual(best.x))))
    return float(best.x[0] * 1e9), float(best.x[1]), worst


def gain_error_db(model_db, transistor_db):
    """Largest |model - transistor| gain in dB at each code, both dicts by code over the same frequencies."""
    model = steps._table(model_db)
    transistor = steps._table(transistor_db)
    if model.shape != transistor.shape:
        raise ValueError(f"model and transistor gains differ in shape: {model.shape} and {transistor.shape}")
    error = np.abs(model - transistor).max(axis=1)
    return {code: float(error[index]) for index, code in enumerate(steps.CODES)}


# Parameter table of the model, one column a code
TABLE_ROWS = ("a1", "a3", "im3_slope", "f0", "q", "r", "l", "c")


def model_card(name, params, vrest, vth, fref=FREF):
    """SPICE .model card of kaolna_lna_model from params[code][row]."""
    fields = [f"vth={vth:.6g}", f"vrest={vrest:.6g}", f"fref={fref:.6g}"]
    for code in sorted(params, reverse=True):
        steps.check_code(code)
        for row in ("a1", "a3", "f0", "q", "r", "l", "c"):
            value = float(params[code][row])
            if not math.isfinite(value):
                raise ValueError(f"code {code}: non-finite {row}")
            fields.append(f"{row}_{code}={value:.9g}")
    return f".model {name} kaolna_lna_model\n" + "\n".join(f"+ {field}" for field in fields) + "\n"


def table_csv(corner, params, vrest):
    lines = ["corner,code,vrest," + ",".join(TABLE_ROWS)]
    for code in sorted(params, reverse=True):
        values = ",".join(f"{float(params[code][row]):.9g}" for row in TABLE_ROWS)
        lines.append(f"{corner},{code},{vrest:.6g},{values}")
    return "\n".join(lines) + "\n"
