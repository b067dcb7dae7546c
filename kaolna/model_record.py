"""Interpolated alpha3 record."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

from kaolna.behaviour import CODE_UNITS, TONES, pins
from kaolna.model import INTERPOLATION_CHECK, LEVELS
from kaolna.sweep_record import commit

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
OUT = Path("build/signoff/model")
RECORD = Path("runs/model-interpolation.md")
COMMAND = ["signoff", "sim", "signoff/kaolna.toml", "model", "-j", "3", "--out", str(OUT)]


def corner_folder(corner):
    return OUT / "spec" / "model" / corner


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def last_line(path):
    """Last non-empty line of a log, which names why a bench stopped."""
    if not path.is_file():
        return f"no log at {path}"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else f"{path} is empty"


def neighbours(units):
    below = max(value for value in CODE_UNITS.values() if value < units)
    above = min(value for value in CODE_UNITS.values() if value > units)
    return below, above


def referred(alpha1, alpha3):
    """alpha3 with the sign it has relative to alpha1, which the two-tone reading keeps."""
    return math.copysign(alpha3, alpha3 * alpha1)


def corner_lines(corner):
    """Table rows of one corner, and the failures met there."""
    folder = corner_folder(corner)
    record = folder / f"interpolation_{corner}.csv"
    table = folder / f"kaolna_lna_{corner}.csv"
    if not record.is_file() or not table.is_file():
        return [], [f"{corner}: no record, the model bench stopped with: {last_line(folder / 'command.log')}"]
    codes = {int(row["units"]): referred(float(row["alpha1"]), float(row["alpha3"]))
             for row in read_rows(table) if row["source"] == "two-tone"}
    lines, failures = [], []
    for row in read_rows(record):
        units = int(row["units"])
        low, high = neighbours(units)
        gc2, gc1, gc0 = pins(units)
        interpolated = referred(float(row["alpha1"]), float(row["alpha3_interpolated"]))
        start = f"| {corner} | {units} | {gc2}{gc1}{gc0} | {codes[low]:.4g} | {codes[high]:.4g} | {interpolated:.4g} |"
        if row["error"]:
            failures.append(f"{corner}, {units} units: {row['error']}")
            lines.append(f"{start} refused | | | {float(row['iip3_interpolated_dbm']):.2f} / |")
            continue
        own = referred(float(row["alpha1_own"]), float(row["alpha3_own"]))
        difference = f"{20.0 * math.log10(own / interpolated):+.2f}" if own * interpolated > 0.0 else "sign differs"
        lines.append(f"{start} {own:.4g} | {difference} | {float(row['im3_slope']):.3f} | "
                     f"{float(row['iip3_interpolated_dbm']):.2f} / {float(row['iip3_own_dbm']):.2f} |")
    return lines, failures


def main():
    run_on = commit()

    # Run the model bench with the extra two-tone runs at every corner, leaving no earlier record behind
    for corner in CORNERS:
        (corner_folder(corner) / f"interpolation_{corner}.csv").unlink(missing_ok=True)
    print(f"running: {INTERPOLATION_CHECK}=1 " + " ".join(COMMAND), flush=True)
    result = subprocess.run(COMMAND, env=os.environ | {INTERPOLATION_CHECK: "1"})

    rows, failures = [], []
    for corner in CORNERS:
        lines, failed = corner_lines(corner)
        rows += lines
        failures += failed

    others = sorted(set(range(1, 9)) - set(CODE_UNITS.values()), reverse=True)
    groups = {}
    for units in others:
        groups.setdefault(LEVELS[units], []).append(str(units))
    levels = " and ".join(f"{low:g} and {high:g} dBm for {', '.join(names)} units".replace("-", "−")
                          for (low, high), names in groups.items())
    text = [
        "# Interpolated alpha3",
        "",
        f"Written by kaolna/model_record.py (make model) from a run on commit {run_on}, using the command",
        "",
        f"    {INTERPOLATION_CHECK}=1 " + " ".join(COMMAND),
        "",
        "The model card takes alpha3 of the patterns 7, 6, 5 and 3 (units k = 1 + gc0 + 2 gc1 + 4 gc2) "
        "as a straight line in k between the thermometer codes on either side, which have their own two-tone fits. "
        "Here each of those four patterns also has its own two-tone fit, with tones at "
        f"{TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz at {levels}, so you can judge the interpolation "
        "at every corner.",
        "",
        "alpha3 is in 1/V², referred to the rfin voltage and given with its sign relative to alpha1 (negative "
        "where the pattern compresses), since the two-tone reading can turn both signs together. The difference is "
        "20 log10 of the own alpha3 over the interpolated one. IIP3 is in dBm available from 50 Ω through the "
        "transistor Zin at the tones.",
        "",
        "| Corner | k | gc2 gc1 gc0 | alpha3 below | alpha3 above | Interpolated | Own | Difference (dB) | IM3 slope "
        "| IIP3 interpolated / own |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## Failures",
        "",
        *([f"- {failed}" for failed in failures] or ["None: every corner and pattern has its own fit."]),
    ]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(text) + "\n")
    print(f"model-interpolation: {len(rows)} rows, {len(failures)} failures; wrote {RECORD}", flush=True)
    if result.returncode != 0:
        sys.exit(f"signoff sim exited with {result.returncode}")


if __name__ == "__main__":
    main()
