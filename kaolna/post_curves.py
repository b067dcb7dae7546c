"""Datasheet curve figures."""

import numpy as np

from kaolna import freq, noise, opcheck
from kaolna.post_gain import check_pins
from kaolna.report import emit_table
from kaolna.wrdata import read_wrdata

# Units of every pattern, the codes 3 to 0 first, as the bench runs them
ORDER = (8, 4, 2, 1, 3, 5, 6, 7)
BAND = np.linspace(2.11e9, 2.17e9, 7)


def curve(folder, units):
    """Frequency, gain from rfin, input impedance and noise figure of one pattern from 1.5 to 3 GHz."""
    response = read_wrdata(folder / f"curve_k{units}.txt", complex_names=["zin"])
    density = read_wrdata(folder / f"noise_k{units}.txt")
    for name, record in (("gain_db", response), ("gain_vs", response), ("zin", response),
                         ("onoise_v2hz", density)):
        if name not in record:
            raise ValueError(f"{folder}: no {name} of {units} units")
    if not (response["frequency"].shape == density["frequency"].shape
            and np.all(freq.same(response["frequency"], density["frequency"]))):
        raise ValueError(f"{folder}: noise and gain of {units} units differ in frequency")
    return {"frequency": response["frequency"], "gain_db": response["gain_db"], "zin": response["zin"],
            "nf_db": noise.nf_db(density["onoise_v2hz"], response["gain_vs"])}


def band_figures(found):
    """Least and most gain and noise figure and the worst S11 across the band."""
    index = []
    for frequency in BAND:
        hits = np.flatnonzero(freq.same(found["frequency"], frequency))
        if hits.size != 1:
            raise ValueError(f"no single point at {frequency / 1e6:.0f} MHz")
        index.append(hits[0])
    gain, nf, zin = found["gain_db"][index], found["nf_db"][index], found["zin"][index]
    if np.any(zin.real <= 0):
        raise ValueError("input impedance with no positive real part in the band")
    s11 = 20 * np.log10(np.abs((zin - 50) / (zin + 50)))
    return {("gain", "min"): gain.min(), ("gain", "max"): gain.max(), ("nf", "min"): nf.min(),
            ("nf", "max"): nf.max(), ("s11", "max"): s11.max()}


def main():
    folder = opcheck.run_dir()

    # Check the bias and the pins of every pattern
    for units in ORDER:
        opcheck.require(folder / f"op_k{units}.txt")
        check_pins(folder / f"op_k{units}.txt", units)

    # Read every pattern across the band
    rows = []
    for units in ORDER:
        try:
            figures = band_figures(curve(folder, units))
        except ValueError as error:
            raise SystemExit(f"{units} units: {error}") from None
        rows += [(f"{quantity}_k{units}_{kind}_db", value) for (quantity, kind), value in figures.items()]

    emit_table(rows)


if __name__ == "__main__":
    main()
