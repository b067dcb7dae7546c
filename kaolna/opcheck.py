"""Operating-point check of the benches."""

import math
import os
import re
import sys
from pathlib import Path

from kaolna.wrdata import read_wrdata

MACRO = Path(__file__).resolve().parent.parent / "spice" / "kaolna_lna.spice"

# Design bias and its tolerance
I_M1 = 6.0e-3
I_FOLLOWER = 3.0e-3
TOLERANCE = 0.10
IBIAS_COMPLIANCE = 0.2
# Least drain-source voltage above each device's own Vdsat from the simulator
M1_MARGIN = 0.1
REPLICA_MARGIN = 0.05
LOOP_MARGIN = 0.05

# Every device of the bias loops, judged against its own Vdsat; the self-cascode reference
# (Mref, Mrc2, Mnp) sits at the edge of saturation by design and the standby switches are off
LOOP_RECORD = "bias_op.txt"
LOOP_DEVICES = ("Mnc", "Mpd", "Mprep", "Mpbn", "Mpr", "Mnd", "Mnr", "Mgs", "Mbs", "Md", "Mrc",
                "Mrepa", "Mrepb", "Mrepc", "Mrepd", "Mrepe", "Mrepf", "Mrepg", "Mreph",
                "Mcg1", "Mf1", "Mf2", "Mh1", "Mh2", "Mbf", "Mbn", "Mcg2")
_PROBE = re.compile(r"^@n\.(?:[\w.]+\.)?x(\w+)\.nsg13_lv_[np]mos\[(vds|vdss)\]$")

_COIL = re.compile(r"^X(L\w+)\s+\S+\s+\S+\s+coil\s+l=([0-9.eE+-]+)n\s*$", re.M)


def coil_losses(macro=None):
    """Series loss of each coil of the macro, Q = 10 at 2140 MHz."""
    macro = MACRO if macro is None else macro
    text = Path(macro).read_text()
    losses = {name: 2 * math.pi * 2.14e9 * float(value) * 1e-9 / 10 for name, value in _COIL.findall(text)}
    if "Ls" not in losses:
        raise ValueError(f"{macro}: coil XLs not found")
    return losses


def bias_point(path, macro=None):
    """Currents and voltages from an op record written by a bench.

    The record holds i_follower, the follower's own drain current, which every
    bench takes as @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids], and the drain-source
    and saturation voltages of M1 (its instance XM1a) and of the replica
    cascode XMrc, as the simulator gives them.
    """
    vectors = read_wrdata(path)
    needed = ["v(vdd)", "v(xdut.src)", "i(vsup)", "i(vdump)", "v(xdut.xcore.vq)", "v(ibias)", "v(xdut.xcore.casc)", "v(rfout)",
              "i_follower", "m1_vds", "m1_vdsat", "rc_vds", "rc_vdsat"]
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise ValueError(f"{path}: op record lacks {missing}")
    rows = {len(vectors[name]) for name in needed}
    if rows != {1}:
        raise ValueError(f"{path}: op record must hold one row, holds {sorted(rows)}")
    value = {name: float(vectors[name][0]) for name in needed}

    # M1's own source current through the series loss of its source coil
    i_m1 = value["v(xdut.src)"] / coil_losses(macro)["Ls"]
    return {
        "i_m1": i_m1,
        "i_supply": -value["i(vsup)"] - value["i(vdump)"],
        "i_follower": value["i_follower"],
        "vdd": value["v(vdd)"],
        "vq": value["v(xdut.xcore.vq)"],
        "vibias": value["v(ibias)"],
        "vcasc": value["v(xdut.xcore.casc)"],
        "vrfout": value["v(rfout)"],
        "m1_margin": value["m1_vds"] - value["m1_vdsat"],
        "replica_margin": value["rc_vds"] - value["rc_vdsat"],
    }


def loop_margins(path):
    """Margin of every bias-loop device above its own Vdsat, from the record that bias_record writes."""
    vectors = read_wrdata(path)
    found = {}
    for name, values in vectors.items():
        match = _PROBE.match(name)
        if not match:
            continue
        if len(values) != 1:
            raise ValueError(f"{path}: {name} holds {len(values)} rows, not one")
        found.setdefault(match.group(1), {})[match.group(2)] = abs(float(values[0]))
    margins = {}
    for device in LOOP_DEVICES:
        pair = found.get(device.lower(), {})
        if set(pair) != {"vds", "vdss"}:
            raise ValueError(f"{path}: no vds and vdss of {device}")
        margins[device] = pair["vds"] - pair["vdss"]
    return margins


def faults(bias, vdd):
    """Reasons why the bias point is not the design's; empty when it is."""
    found = []
    undecided = [key for key in ("i_m1", "i_follower", "vibias", "vcasc", "m1_margin", "replica_margin")
                 if not math.isfinite(bias[key])]
    if undecided or not math.isfinite(vdd):
        return [f"non-finite {undecided or 'vdd'}"]
    if abs(bias["i_m1"] / I_M1 - 1) > TOLERANCE:
        found.append(f"M1 carries {bias['i_m1'] * 1e3:.3f} mA, not {I_M1 * 1e3:.1f} mA within 10%")
    if abs(bias["i_follower"] / I_FOLLOWER - 1) > TOLERANCE:
        found.append(f"follower carries {bias['i_follower'] * 1e3:.3f} mA, not {I_FOLLOWER * 1e3:.1f} mA within 10%")
    if bias["vibias"] > vdd - IBIAS_COMPLIANCE:
        found.append(f"ibias pin {bias['vibias']:.3f} V is above vdd - {IBIAS_COMPLIANCE} V")
    if bias["m1_margin"] < M1_MARGIN:
        found.append(f"M1 sits {bias['m1_margin'] * 1e3:.0f} mV above its Vdsat, under {M1_MARGIN * 1e3:.0f} mV")
    if bias["replica_margin"] < REPLICA_MARGIN:
        found.append(f"replica cascode sits {bias['replica_margin'] * 1e3:.0f} mV above its Vdsat, "
                     f"under {REPLICA_MARGIN * 1e3:.0f} mV")
    found += loop_faults(bias.get("loop_margins"))
    return found


def loop_faults(margins):
    """Bias-loop devices under their margin; a missing or partial record is a fault too."""
    if not margins or set(margins) != set(LOOP_DEVICES):
        return ["no margin record of every bias-loop device"]
    found = []
    for device in LOOP_DEVICES:
        margin = margins[device]
        if not math.isfinite(margin) or margin < LOOP_MARGIN:
            found.append(f"{device} sits {margin * 1e3:.0f} mV above its Vdsat, under {LOOP_MARGIN * 1e3:.0f} mV")
    return found


def loop_summary(margins):
    """One line with every bias-loop device's margin in mV."""
    return ", ".join(f"{device} {margins[device] * 1e3:.0f}" for device in LOOP_DEVICES)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def command_env():
    """Corner, vdd, header and netlist that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set") from None


def require(path, vdd=None):
    """Return the bias point, or stop the post script so that no figure is printed."""
    if vdd is None:
        vdd = float(os.environ["SIGNOFF_VDD"])
    bias = bias_point(path)
    try:
        bias["loop_margins"] = loop_margins(Path(path).parent / LOOP_RECORD)
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"operating point check failed: {error}")
    found = faults(bias, vdd)
    print(f"op {Path(path).name}: M1 {bias['i_m1'] * 1e3:.3f} mA, follower {bias['i_follower'] * 1e3:.3f} mA, "
          f"supply {bias['i_supply'] * 1e3:.3f} mA, vq {bias['vq']:.3f} V, ibias pin {bias['vibias']:.3f} V, "
          f"casc {bias['vcasc']:.3f} V, rfout {bias['vrfout']:.3f} V, M1 margin {bias['m1_margin'] * 1e3:.0f} mV, "
          f"replica cascode margin {bias['replica_margin'] * 1e3:.0f} mV", flush=True)
    print(f"bias loops above their own Vdsat (mV): {loop_summary(bias['loop_margins'])}", flush=True)
    if found:
        sys.exit("operating point check failed: " + "; ".join(found))
    return bias
