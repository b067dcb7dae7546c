"""Steering array step bench figures."""

import os
import sys

import numpy as np

from kaolna import core, opcheck, steps
from kaolna.report import emit_many
from kaolna.wrdata import read_wrdata

LINES = ["v(gl0)", "v(gd0)", "v(gl1)", "v(gd1)", "v(gl2)", "v(gd2)"]


def main():
    folder = opcheck.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    r_ls = opcheck.coil_losses()["Ls"]

    # Check M1 and the gate lines in every code
    for code in steps.CODES:
        point = core.read_point(folder / f"op_c{code}.txt", ["v(src)", "v(casc)", "v(vg)", "i_ls", *LINES])
        i_m1 = point["v(src)"] / r_ls
        print(f"op code {code}: M1 {i_m1 * 1e3:.3f} mA, casc {point['v(casc)']:.3f} V, vg {point['v(vg)']:.3f} V",
              flush=True)
        found = core.m1_faults(i_m1, point["i_ls"], point["v(casc)"]) + core.line_faults(point, code, vdd)
        if found:
            sys.exit(f"operating point check failed in code {code}: " + "; ".join(found))

    # Tank current of every code
    current = {}
    for code in steps.CODES:
        table = read_wrdata(folder / f"tank_c{code}.txt", complex_names=["i_tank"])
        core.check_band(table["frequency"])
        current[code] = table["i_tank"]
        level = 20 * np.log10(np.abs(current[code]) / 1e-3)
        print(f"code {code}: tank current {level.min():.2f} to {level.max():.2f} dB re 1 mA", flush=True)

    emit_many("step_db", core.tank_steps_db(current))


if __name__ == "__main__":
    main()
