"""On-chip supply bench figures."""

import numpy as np

from kaolna import freq, opcheck
from kaolna.report import emit, emit_table
from kaolna.wrdata import read_wrdata

BAND = (2.11e9, 2.17e9)


def main():
    folder = opcheck.run_dir()
    opcheck.require(folder / "op_c3.txt")

    # Impedance of the on-chip vdd across the band and its resonance with the bond wire
    band = read_wrdata(folder / "z_band.txt")
    if not (freq.at_least(band["frequency"], BAND[0]) & freq.at_most(band["frequency"], BAND[1])).all():
        raise SystemExit("z_band.txt holds a frequency outside the band")
    z = read_wrdata(folder / "z_sweep.txt")
    frequency, z_ohm = z["frequency"], z["z_ohm"]
    peak = int(np.argmax(z_ohm))
    print(f"vdd impedance peaks at {z_ohm[peak]:.2f} ohm at {frequency[peak] / 1e6:.0f} MHz", flush=True)

    # Gain with the cascode gates on the quiet supply, then tied to vdd
    quiet = read_wrdata(folder / "gain_quiet.txt")
    opcheck.require(folder / "op_tied.txt")
    tied = read_wrdata(folder / "gain_tied.txt")
    emit_table([
        ("z_vdd_band_ohm", band["z_ohm"]),
        ("vdd_ratio_quiet", quiet["vdd_ratio"]),
        ("vdd_ratio_tied", tied["vdd_ratio"]),
        ("gain_quiet_db", quiet["gain_db"]),
        ("gain_tied_db", tied["gain_db"]),
    ])
    emit("z_vdd_peak_ohm", z_ohm[peak])
    emit("z_vdd_peak_mhz", frequency[peak] / 1e6)
    emit("quiet_supply_gain_db", float(np.min(quiet["gain_db"] - tied["gain_db"])))


if __name__ == "__main__":
    main()
