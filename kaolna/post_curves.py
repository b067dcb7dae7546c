"""Datasheet curve figures."""

import numpy as np

from kaolna import freq, noise, opcheck
from kaolna.report import emit
from kaolna.wrdata import read_wrdata

# Pin patterns gc2 gc1 gc0 read as a binary number; 7, 3, 1 and 0 are codes 3 to 0
PATTERNS = (7, 3, 1, 0, 2, 4, 5, 6)
CENTRE = 2.14e9


def main():
    folder = opcheck.run_dir()

    # Gain and match of every pin pattern at band centre
    for pattern in PATTERNS:
        opcheck.require(folder / f"op_p{pattern}.txt")
        curve = read_wrdata(folder / f"curve_p{pattern}.txt", complex_names=["zin"])
        centre = np.flatnonzero(freq.same(curve["frequency"], CENTRE))
        if centre.size != 1:
            raise SystemExit(f"pattern {pattern}: no single point at {CENTRE / 1e9} GHz")
        zin = curve["zin"][centre[0]]
        if zin.real <= 0:
            raise SystemExit(f"pattern {pattern}: input impedance {zin:.1f} ohm has no positive real part")
        emit(f"gain_p{pattern}_db", curve["gain_db"][centre[0]])
        emit(f"s11_p{pattern}_db", 20 * np.log10(abs((zin - 50) / (zin + 50))))

    # Noise at the top code over the span
    try:
        frequency, nf = noise.nf_from_folder(folder)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    centre = np.flatnonzero(freq.same(frequency, CENTRE))
    if centre.size != 1:
        raise SystemExit(f"noise: no single point at {CENTRE / 1e9} GHz")
    emit("nf_centre_db", nf[centre[0]])

if __name__ == "__main__":
    main()
