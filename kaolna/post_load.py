"""Load cell supply bench figures."""

import numpy as np

from kaolna import core, opcheck
from kaolna.report import emit, emit_many
from kaolna.wrdata import read_wrdata


def impedance(path):
    """Frequencies and |Z| of vdd from a record of the bench, refusing one without a positive |Z|."""
    record = read_wrdata(path)
    missing = [name for name in ("frequency", "z_ohm") if name not in record]
    if missing:
        raise ValueError(f"{path}: record lacks {missing}")
    z_ohm = record["z_ohm"]
    if np.any(z_ohm <= 0):
        raise ValueError(f"{path}: |Z| of vdd is not positive everywhere")
    return record["frequency"], z_ohm


def main():
    folder = opcheck.run_dir()

    # Find the resonance with the bond wire
    sweep, z_ohm = impedance(folder / "z_sweep.txt")
    peak = int(np.argmax(z_ohm))
    print(f"vdd impedance peaks at {z_ohm[peak]:.2f} ohm at {sweep[peak] / 1e6:.0f} MHz", flush=True)

    # Impedance across the band
    frequency, band = impedance(folder / "z_band.txt")
    core.check_band(frequency)
    emit_many("vdd_ohm", band)
    emit("vdd_peak_ohm", z_ohm[peak])
    emit("vdd_peak_mhz", sweep[peak] / 1e6)


if __name__ == "__main__":
    main()
