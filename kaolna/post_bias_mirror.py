"""Bias mirror bench figures."""

import os
import sys

from kaolna import core, opcheck
from kaolna.report import emit_table


def main():
    folder = opcheck.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    point = core.read_point(folder / "op.txt", ["v(ibias)", "v(vg)", "v(vbn)", "v(casc)", "i_m1", "rc_vds", "rc_vdsat"])
    replica_margin = point["rc_vds"] - point["rc_vdsat"]
    print(f"op: M1 copy {point['i_m1'] * 1e3:.4f} mA, casc {point['v(casc)']:.3f} V, vg {point['v(vg)']:.4f} V, "
          f"vbn {point['v(vbn)']:.4f} V, ibias pin {point['v(ibias)']:.3f} V, "
          f"replica cascode {replica_margin * 1e3:.1f} mV above its Vdsat", flush=True)

    # The ideal bench current could hold ibias where a real source cannot
    if not point["v(ibias)"] <= vdd - opcheck.IBIAS_COMPLIANCE:
        sys.exit(f"operating point check failed: ibias pin {point['v(ibias)']:.3f} V is above "
                 f"vdd - {opcheck.IBIAS_COMPLIANCE} V")

    # A replica cascode out of saturation sets M1 by the replica's DIBL, not by its current
    if replica_margin < opcheck.REPLICA_MARGIN:
        sys.exit(f"operating point check failed: replica cascode {replica_margin * 1e3:.1f} mV above its Vdsat, "
                 f"under {opcheck.REPLICA_MARGIN * 1e3:.0f} mV")

    # Every device of the bias loops above its own Vdsat
    margins = opcheck.loop_margins(folder / opcheck.LOOP_RECORD)
    print(f"bias loops above their own Vdsat (mV): {opcheck.loop_summary(margins)}", flush=True)
    found = opcheck.loop_faults(margins)
    if found:
        sys.exit("operating point check failed: " + "; ".join(found))

    emit_table([
        ("mirror_error_pct", core.mirror_error_pct(point["i_m1"])),
        ("i_m1_ma", point["i_m1"] * 1e3),
        ("casc_v", point["v(casc)"]),
        ("replica_margin_mv", replica_margin * 1e3),
    ])


if __name__ == "__main__":
    main()
