"""Bias summary of a run folder."""

import re
import sys
from pathlib import Path

_M1 = re.compile(r"^op \S+: M1 (-?[0-9.]+) mA, follower (-?[0-9.]+) mA", re.M)
_LOOPS = re.compile(r"^bias loops above their own Vdsat \(mV\): (.+)$", re.M)
_MARGIN = re.compile(r"(\w+) (-?\d+)")


def summarize(folder):
    """M1's and the follower's current range and each bias-loop device's least margin, per corner.

    Reads every post.log under folder/spec/BENCH/RUN/, where RUN is a corner or CORNER_sample_N.
    """
    corners = {}
    logs = sorted(Path(folder).glob("spec/*/*/post.log"))
    if not logs:
        raise ValueError(f"{folder}: no post.log under spec/")
    for log in logs:
        corner = log.parent.name.split("_sample_")[0]
        text = log.read_text()
        entry = corners.setdefault(corner, {"m1": [], "follower": [], "margins": {}, "runs": 0})
        entry["runs"] += 1
        for m1, follower in _M1.findall(text):
            entry["m1"].append(float(m1))
            entry["follower"].append(float(follower))
        for line in _LOOPS.findall(text):
            for device, margin in _MARGIN.findall(line):
                margins = entry["margins"]
                margins[device] = min(margins.get(device, int(margin)), int(margin))
    return corners


def lines(corners):
    out = []
    for corner in sorted(corners):
        entry = corners[corner]
        parts = [f"{corner}: {entry['runs']} runs"]
        if entry["m1"]:
            parts.append(f"M1 {min(entry['m1']):.3f} to {max(entry['m1']):.3f} mA, "
                         f"follower {min(entry['follower']):.3f} to {max(entry['follower']):.3f} mA")
        if entry["margins"]:
            device = min(entry["margins"], key=entry["margins"].get)
            parts.append(f"least bias-loop margin {entry['margins'][device]} mV ({device})")
        if len(parts) == 1:
            parts.append("no operating-point record")
        out.append(", ".join(parts))
    return out


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m kaolna.opsummary RUN_FOLDER")
    try:
        print("\n".join(lines(summarize(sys.argv[1]))))
    except ValueError as error:
        raise SystemExit(str(error)) from None


if __name__ == "__main__":
    main()
