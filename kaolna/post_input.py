"""Input stage bench figures."""

import sys

from kaolna import core, opcheck
from kaolna.report import emit_many
from kaolna.wrdata import read_wrdata


def main():
    folder = opcheck.run_dir()

    # Check M1 at its design point
    point = core.read_point(folder / "op.txt", ["v(src)", "v(casc)", "v(vg)", "i_ls"])
    i_m1 = point["v(src)"] / opcheck.coil_losses()["Ls"]
    print(f"op: M1 {i_m1 * 1e3:.3f} mA, casc {point['v(casc)']:.3f} V, vg {point['v(vg)']:.3f} V", flush=True)
    found = core.m1_faults(i_m1, point["i_ls"], point["v(casc)"])
    if found:
        sys.exit("operating point check failed: " + "; ".join(found))

    # Match across the band
    table = read_wrdata(folder / "s11.txt", complex_names=["s_1_1"])
    core.check_band(table["frequency"])
    emit_many("s11_db", core.s11_db(table["s_1_1"]))


if __name__ == "__main__":
    main()
