"""Noise figure from ngspice noise analysis."""

import numpy as np

from kaolna import freq, steps
from kaolna.wrdata import read_wrdata

BOLTZMANN = 1.380649e-23


def nf_db(onoise_v2hz, gain_vs_to_out, rs=50.0, t0=290.0, source_noise_included=False):
    """Noise figure in dB.

    onoise_v2hz is a power density, so square the ngspice onoise_spectrum
    (V/sqrt(Hz)) first. ngspice sets the source resistor noise at the circuit
    temperature, so with source_noise_included the resistor must be held at
    t0 on its own to match the reference term.
    """
    onoise = np.asarray(onoise_v2hz, dtype=float)
    gain = np.abs(np.asarray(gain_vs_to_out, dtype=complex))
    for name, values in (("onoise", onoise), ("gain", gain), ("rs", rs), ("t0", t0)):
        if not np.all(np.isfinite(values)) or np.any(np.asarray(values) <= 0.0):
            raise ValueError(f"{name} must be finite and positive")

    # Compare with the source resistor term
    ratio = onoise / (4.0 * BOLTZMANN * t0 * rs * gain**2)
    factor = ratio if source_noise_included else 1.0 + ratio

    # Reject a noise factor below one because it means the gain or the
    # source term does not belong to this output.
    if np.any(factor < 1.0 - 1e-9):
        raise ValueError("noise factor below 1, gain and onoise are inconsistent")
    return 10.0 * np.log10(np.maximum(factor, 1.0))


def nf_from_folder(folder):
    """Frequencies and NF in dB from gain_vs.txt and onoise.txt of one run folder."""
    gain = read_wrdata(folder / "gain_vs.txt")
    density = read_wrdata(folder / "onoise.txt")
    if not (gain["frequency"].shape == density["frequency"].shape
            and np.all(freq.same(gain["frequency"], density["frequency"]))):
        raise ValueError("noise and gain sweeps differ in frequency")
    return gain["frequency"], nf_db(density["onoise_v2hz"], gain["gain_vs"])


def code_of_run(folder):
    """Gain code that a noise run simulated, from its pin voltages against the on-chip vdd."""
    pins = read_wrdata(folder / "pins.txt")
    vdd = float(read_wrdata(folder / "op.txt")["v(vdd)"][0])
    levels = []
    for name in ("v(pin2)", "v(pin1)", "v(pin0)"):
        if name not in pins:
            raise ValueError(f"{folder / 'pins.txt'}: no {name}")
        level = float(pins[name][0]) / vdd
        if 0.1 < level < 0.9:
            raise ValueError(f"{folder / 'pins.txt'}: {name} at {level:.2f} vdd is neither low nor high")
        levels.append(int(level >= 0.9))
    return steps.code_of_pins(*levels)
