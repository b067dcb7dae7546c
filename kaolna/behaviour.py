"""Behavioural model fits."""

import math

import numpy as np
from scipy.optimize import least_squares

from kaolna import cubic, freq
from kaolna.spectrum import two_tone_products

# Units reaching the load in each pin pattern, k = 1 + gc0 + 2 gc1 + 4 gc2
PATTERNS = (8, 7, 6, 5, 4, 3, 2, 1)

# Units of the thermometer codes 3, 2, 1 and 0
CODE_UNITS = {3: 8, 2: 4, 1: 2, 0: 1}

# Two tones 20 MHz apart, read over one 50 ns beat. The 8 ns start-up lets the input
# network and the tank settle: at 6 ns the mean IM3 still moves by 0.1 to 0.2%.
TONES = (2.14e9, 2.16e9)
WINDOW = (8e-9, 58e-9)
SOURCE_OHMS = 50.0

# IM3 must rise this many dB per dB of input, within the tolerance
SLOPE = 3.0
SLOPE_TOLERANCE = 0.2

# Search bounds of the tank band-pass
F0_BOUNDS = (1.0e9, 4.0e9)
Q_BOUNDS = (0.3, 30.0)


def check_units(units):
    """Return the pattern's units as an int, or refuse anything but 1 to 8."""
    if isinstance(units, (bool, np.bool_)) or not isinstance(units, (int, np.integer)) or int(units) not in PATTERNS:
        raise ValueError(f"unknown pin pattern {units!r}, expected 1 to 8 units")
    return int(units)


def pins(units):
    """Pin levels (gc2, gc1, gc0) of a pattern."""
    index = check_units(units) - 1
    return (index >> 2) & 1, (index >> 1) & 1, index & 1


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


def check_slope(slope, label):
    """Refuse an IM3 slope outside 3 +/- 0.2 dB/dB: the levels are then not in the cubic region."""
    if not math.isfinite(slope) or abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise ValueError(f"{label}: IM3 slope {slope:.3f} dB/dB is outside {SLOPE} +/- {SLOPE_TOLERANCE}")


def check_held_out(fitting, held_out):
    """Refuse a held-out grid with a point on the fitting grid or outside its span."""
    fitting = np.atleast_1d(np.asarray(fitting, dtype=float))
    held_out = np.atleast_1d(np.asarray(held_out, dtype=float))
    if fitting.size == 0 or held_out.size == 0:
        raise ValueError("empty frequency grid")
    if not (np.all(np.isfinite(fitting)) and np.all(np.isfinite(held_out))):
        raise ValueError("non-finite frequency")
    shared = [f for f in held_out if np.any(freq.same(f, fitting))]
    if shared:
        raise ValueError(f"held-out points lie on the fitting grid: {[f'{f / 1e6:g} MHz' for f in shared[:4]]}")
    outside = held_out[~(freq.at_least(held_out, fitting.min()) & freq.at_most(held_out, fitting.max()))]
    if outside.size:
        raise ValueError(f"held-out points outside the fitted span: {[f'{f / 1e6:g} MHz' for f in outside[:4]]}")


# Input network

def series_rlc(freqs, r, l, c):
    omega = 2.0 * np.pi * np.asarray(freqs, dtype=float)
    return r + 1j * (omega * l - 1.0 / (omega * c))


def input_transfer(freqs, r, l, c):
    """Voltage across C over the voltage at rfin, the low-pass of the series R-L-C."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    return 1.0 / (1.0 + s * r * c + s * s * l * c)


def fit_series_rlc(freqs, zin):
    """Series R, L and C whose impedance fits zin over the grid.

    R is the mean resistance. L and C come from a linear fit of the
    reactance, X = w L - 1/(w C); a negative element means the input is no
    series resonator on this grid and is refused.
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
        raise ValueError(f"reactance fit gives L = {inductance:g} H and 1/C = {elastance:g} 1/F, "
                         "not a series resonator")
    return resistance, float(inductance), float(1.0 / elastance)


# Tank shape

def band_pass(freqs, f0, q):
    """Second-order band-pass of unit peak gain, (s w0/Q) / (s^2 + s w0/Q + w0^2)."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    w0 = 2.0 * np.pi * f0
    return (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def shape(freqs, network):
    """Model gain per unit b1: the input low-pass times the band-pass."""
    lowpass = input_transfer(freqs, network["r"], network["l"], network["c"])
    return lowpass * band_pass(freqs, network["f0"], network["q"])


def gain_db(freqs, network, b1):
    """Small-signal |v(rfout)/v(rfin)| of the model in dB."""
    return 20.0 * np.log10(np.abs(b1 * shape(freqs, network)))


def _tone_indices(freqs, tones):
    indices = []
    for tone in tones:
        index = int(np.argmin(np.abs(freqs - tone)))
        if not freq.same(freqs[index], tone):
            raise ValueError(f"the grid holds no point at the tone {tone / 1e6:g} MHz")
        indices.append(index)
    return indices


def fit_band_pass(freqs, gain, r, l, c, tones=TONES):
    """Centre and Q of the band-pass that, behind the fitted input, follows gain over the grid.

    Only the shape is fitted: model and circuit are both taken relative to
    their mean dB at the tones, where b1 sets the model's level. Returns f0,
    Q and the largest residual in dB.
    """
    freqs, gain = _band(freqs, gain, complex_values=True)
    if np.any(gain == 0.0):
        raise ValueError("zero gain")
    measured = 20.0 * np.log10(np.abs(gain))
    at_tones = _tone_indices(freqs, tones)
    measured = measured - np.mean(measured[at_tones])
    lowpass = 20.0 * np.log10(np.abs(input_transfer(freqs, r, l, c)))

    def residual(x):
        modelled = lowpass + 20.0 * np.log10(np.abs(band_pass(freqs, x[0] * 1e9, x[1])))
        return modelled - np.mean(modelled[at_tones]) - measured

    # Start below, inside and above the band, since a shape fit can settle on either side
    best = None
    for start in (0.9 * tones[0], 0.5 * (tones[0] + tones[1]), 1.1 * tones[1]):
        result = least_squares(residual, x0=[start / 1e9, 4.0],
                               bounds=([F0_BOUNDS[0] / 1e9, Q_BOUNDS[0]], [F0_BOUNDS[1] / 1e9, Q_BOUNDS[1]]))
        if best is None or result.cost < best.cost:
            best = result
    worst = float(np.max(np.abs(residual(best.x))))
    return float(best.x[0] * 1e9), float(best.x[1]), worst


def fit_network(freqs, zin, gain, tones=TONES):
    """Input R-L-C from zin, then the band-pass from gain; both on one grid."""
    r, l, c = fit_series_rlc(freqs, zin)
    f0, q, worst = fit_band_pass(freqs, gain, r, l, c, tones)
    zin_error = float(np.max(np.abs(series_rlc(freqs, r, l, c) - np.asarray(zin))))
    return {"r": r, "l": l, "c": c, "f0": f0, "q": q, "shape_error_db": worst, "zin_error_ohm": zin_error}


# Two-tone replay of the model

def source_amplitude(pavail_dbm, rs=SOURCE_OHMS):
    """Peak EMF of a tone of available power pavail_dbm from rs."""
    return math.sqrt(8.0 * rs * 1e-3 * 10.0 ** (pavail_dbm / 10.0))


def _waves(frequencies, phasors, tones=TONES, window=WINDOW):
    """Sum of cosines sampled finely over the window, as a transient would write it."""
    top = 2.0 * tones[1] - tones[0]
    count = int(math.ceil(40.0 * top * window[1]))
    t = np.linspace(0.0, window[1], count + 1)
    return t, [sum((p * np.exp(2j * np.pi * f * t)).real for f, p in zip(frequencies, row)) for row in phasors]


def replay_products(network, b1, b3, emf, tones=TONES, window=WINDOW):
    """The products that the two-tone measurement reads off the model at one source EMF.

    rfin follows from the model's own Zin and the 50 ohm source, the voltage
    across C from the input low-pass, and every product of b1 v + b3 v^3
    within the window passes the band-pass at its own frequency.
    """
    f_low, f_high = tones
    zin = series_rlc(tones, network["r"], network["l"], network["c"])
    vin = emf * zin / (zin + SOURCE_OHMS)
    low, high = input_transfer(tones, network["r"], network["l"], network["c"]) * vin

    # Cubic products at the tones and at 2 f1 - f2 and 2 f2 - f1
    frequencies = np.array([f_low, f_high, 2.0 * f_low - f_high, 2.0 * f_high - f_low])
    drive = np.array([
        b1 * low + b3 * (0.75 * abs(low) ** 2 + 1.5 * abs(high) ** 2) * low,
        b1 * high + b3 * (0.75 * abs(high) ** 2 + 1.5 * abs(low) ** 2) * high,
        0.75 * b3 * low * low * np.conj(high),
        0.75 * b3 * high * high * np.conj(low),
    ])
    out = drive * band_pass(frequencies, network["f0"], network["q"])
    t, (wave_in, wave_out) = _waves(frequencies, [np.append(vin, [0.0, 0.0]), out], tones, window)
    return two_tone_products(t, wave_in, wave_out, f_low, f_high, window)


def replay_alphas(network, b1, b3, levels, tones=TONES, window=WINDOW):
    """alpha1 and alpha3 that the model's own two-tone gives at the levels (dBm available)."""
    found = [replay_products(network, b1, b3, source_amplitude(level), tones, window) for level in levels]
    amps = [product["amp_in"] for product in found]
    fund = [product["fund_out"] for product in found]
    im3 = [(product["im3_low"] + product["im3_high"]) / 2.0 for product in found]
    return cubic.fit_a1_a3(amps, fund, im3)


def referred_gain(gain_low, gain_high, tones=TONES, window=WINDOW):
    """Signed alpha1 that the two-tone measurement reads from a small-signal gain at the two tones."""
    gains = np.array([gain_low, gain_high], dtype=complex)
    if not np.all(np.isfinite(gains)) or np.any(gains == 0.0):
        raise ValueError("gain at the tones must be finite and non-zero")
    frequencies = np.array([tones[0], tones[1], 2.0 * tones[0] - tones[1], 2.0 * tones[1] - tones[0]])
    vin = np.array([1e-3, 1e-3, 0.0, 0.0], dtype=complex)
    t, (wave_in, wave_out) = _waves(frequencies, [vin, vin * np.append(gains, [0.0, 0.0])], tones, window)
    found = two_tone_products(t, wave_in, wave_out, tones[0], tones[1], window)
    return found["fund_out"] / found["amp_in"]


def drive_coefficients(network, alpha1, alpha3, levels, tones=TONES, window=WINDOW, rounds=40):
    """b1 and b3 of p(v) = b1 v + b3 v^3 on the voltage across C, so that the model's own
    two-tone at the levels gives |alpha1| and |alpha3|, with alpha3 against alpha1 of the
    measured sign (compressing or expanding).

    The sign that a two-tone reading gives alpha1 follows the circuit's phase at the
    tones, which sits near 90 degrees here, so it carries no meaning of its own; b1 is
    kept positive in every pattern, and the model's phase comes from its network alone.
    Each round scales b1 and b3 by the ratio still missing and turns b3 where the
    relative sign reads the other way.
    """
    if not (math.isfinite(alpha1) and math.isfinite(alpha3)) or alpha1 == 0.0 or alpha3 == 0.0:
        raise ValueError(f"alpha1 {alpha1!r} and alpha3 {alpha3!r} must be finite and non-zero")
    relative = math.copysign(1.0, alpha3 / alpha1)
    f_low, f_high = tones
    b1 = abs(alpha1) / float(np.mean(np.abs(shape(tones, network))))
    across = np.abs(input_transfer(tones, network["r"], network["l"], network["c"]))
    products = np.abs(band_pass([2.0 * f_low - f_high, 2.0 * f_high - f_low], network["f0"], network["q"]))
    b3 = relative * abs(alpha3) / float(np.mean(across) ** 3 * np.mean(products))
    for _ in range(rounds):
        a1, a3 = replay_alphas(network, b1, b3, levels, tones, window)
        if math.copysign(1.0, a3 / a1) != relative:
            b3 = -b3
            continue
        b1 *= abs(alpha1 / a1)
        b3 *= abs(alpha3 / a3)
        if abs(abs(alpha1 / a1) - 1.0) < 1e-12 and abs(abs(alpha3 / a3) - 1.0) < 1e-12:
            return b1, b3
    a1, a3 = replay_alphas(network, b1, b3, levels, tones, window)
    if (abs(abs(a1 / alpha1) - 1.0) > 1e-9 or abs(abs(a3 / alpha3) - 1.0) > 1e-9
            or math.copysign(1.0, a3 / a1) != relative):
        raise ValueError(f"b1 and b3 did not settle: the model gives alpha1 {a1:.6g} and alpha3 {a3:.6g}, "
                         f"not {alpha1:.6g} and {alpha3:.6g} up to a common sign")
    return b1, b3


def interpolate_alpha3(units, known):
    """alpha3 of a pattern, linear in the units between the nearest thermometer codes below and above."""
    units = check_units(units)
    points = {check_units(key): float(value) for key, value in known.items()}
    if not all(math.isfinite(value) for value in points.values()):
        raise ValueError("non-finite alpha3")
    if units in points:
        return points[units]
    below = [key for key in points if key < units]
    above = [key for key in points if key > units]
    if not below or not above:
        raise ValueError(f"no thermometer code on both sides of {units} units: {sorted(points)}")
    low, high = max(below), min(above)
    share = (units - low) / (high - low)
    return points[low] + share * (points[high] - points[low])


def pattern_alpha3(units, alpha1, codes):
    """alpha3 of a pattern with its own alpha1, from codes[units] = (alpha1, alpha3) of the thermometer codes.

    The two-tone reading turns the signs of alpha1 and alpha3 together where
    the circuit's phase sits near 90 degrees, so alpha3 is interpolated
    relative to the sign of each code's alpha1 and takes the sign of the
    pattern's own.
    """
    if not math.isfinite(alpha1) or alpha1 == 0.0:
        raise ValueError(f"alpha1 {alpha1!r} must be finite and non-zero")
    referred = {key: math.copysign(1.0, pair[0]) * pair[1] for key, pair in codes.items()}
    return math.copysign(1.0, alpha1) * interpolate_alpha3(units, referred)


# Comparison

def gain_error_db(model_db, transistor_db):
    """Largest |model - transistor| gain in dB of every pattern and where it lies.

    Both are dicts by units of arrays over the same grid. Returns, by units,
    (error, index of the grid point).
    """
    if set(model_db) != set(PATTERNS) or set(transistor_db) != set(PATTERNS):
        raise ValueError(f"patterns missing: model {sorted(model_db)}, transistors {sorted(transistor_db)}")
    found = {}
    for units in PATTERNS:
        model = np.atleast_1d(np.asarray(model_db[units], dtype=float))
        transistor = np.atleast_1d(np.asarray(transistor_db[units], dtype=float))
        if model.shape != transistor.shape or model.ndim != 1 or model.size == 0:
            raise ValueError(f"{units} units: model and transistor gains differ in shape, "
                             f"{model.shape} and {transistor.shape}")
        if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
            raise ValueError(f"{units} units: non-finite gain")
        difference = np.abs(model - transistor)
        index = int(np.argmax(difference))
        found[units] = (float(difference[index]), index)
    return found


# Parameter table of the model, one row a pattern

CARD_ROWS = ("b1", "b3", "f0", "q", "r", "l", "c")
TABLE_ROWS = ("alpha1", "alpha3", "im3_slope") + CARD_ROWS + ("shape_error_db", "zin_error_ohm")


def model_card(name, params, vrest, vth):
    """SPICE .model card of kaolna_lna_model from params[units][row]."""
    if set(params) != set(PATTERNS):
        raise ValueError(f"patterns missing from the card: {sorted(set(PATTERNS) - set(params))}")
    fields = [f"vth={vth:.6g}", f"vrest={vrest:.6g}"]
    for units in PATTERNS:
        for row in CARD_ROWS:
            value = float(params[units][row])
            if not math.isfinite(value):
                raise ValueError(f"{units} units: non-finite {row}")
            fields.append(f"{row}_{units}={value:.12g}")
    return f".model {name} kaolna_lna_model\n" + "\n".join(f"+ {field}" for field in fields) + "\n"


def table_csv(corner, params, vrest):
    lines = ["corner,units,gc2,gc1,gc0,source,vrest," + ",".join(TABLE_ROWS)]
    for units in PATTERNS:
        row = params[units]
        values = ",".join("" if row.get(key) is None else f"{float(row[key]):.9g}" for key in TABLE_ROWS)
        gc2, gc1, gc0 = pins(units)
        lines.append(f"{corner},{units},{gc2},{gc1},{gc0},{row['source']},{vrest:.6g},{values}")
    return "\n".join(lines) + "\n"
