"""IIP3 sweep record."""

import csv
import subprocess
import sys
from pathlib import Path

from kaolna import steps
from kaolna.behaviour import CODE_UNITS, TONES
from kaolna.model import LEVELS

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LIMIT_DBM = -12.0
OUT = Path("build/signoff/iip3-sweep")
RECORD = Path("runs/iip3-sweep.md")
TABLE = Path("runs/iip3-sweep.csv")
COMMAND = ["signoff", "sim", "bench/iip3_sweep.toml", "sweep", "--corner", ",".join(CORNERS), "-j", "3",
           "--out", str(OUT)]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0 or dirty.returncode != 0:
        raise RuntimeError("git cannot name the commit of this run")
    subject = subprocess.run(["git", "log", "-1", "--format=%s"], capture_output=True, text=True).stdout.strip()
    state = " with uncommitted changes" if dirty.stdout.strip() else ""
    return f'{head.stdout.strip()} ("{subject}"){state}'


def read_corner(corner):
    path = OUT / "spec" / "sweep" / corner / "sweep.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the sweep at {corner} failed")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def failed_record(run_on, reasons):
    """Record of a sweep that did not complete, with what failed."""
    lines = ["# IIP3 sweep", "",
             f"Written by kaolna/sweep_record.py (make iip3-sweep) from a run on commit {run_on}, using the command", "",
             "    " + " ".join(COMMAND), "",
             "Verdict: fail. The sweep did not complete, so no IIP3 is given:", ""]
    lines += [f"- {reason}" for reason in reasons]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"iip3-sweep: fail; wrote {RECORD}", flush=True)


def main():
    run_on = commit()

    # Run the sweep at every corner, and record a failure as such
    print("running: " + " ".join(COMMAND), flush=True)
    result = subprocess.run(COMMAND)
    rows, reasons = [], []
    for corner in CORNERS:
        try:
            rows += read_corner(corner)
        except (OSError, csv.Error) as error:
            reasons.append(str(error))
    if result.returncode != 0:
        reasons.append(f"signoff sim exited with {result.returncode}")
    if reasons or not rows:
        failed_record(run_on, reasons or ["no sweep point was written"])
        sys.exit(1)

    # Write the whole sweep for plots
    TABLE.parent.mkdir(exist_ok=True)
    with open(TABLE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # Extrapolated IIP3 at the lower level of the model bench, per corner and code
    def at(corner, source, code, level):
        for row in rows:
            if (row["corner"], row["source"], int(row["code"]), float(row["pavail_dbm"])) == (corner, source, code, level):
                return float(row["iip3_dbm"])
        raise KeyError(f"no {source} point at {corner}, code {code}, {level:g} dBm")

    iip3 = {(corner, code): at(corner, "model", code, LEVELS[CODE_UNITS[code]][0])
            for corner in CORNERS for code in steps.CODES}
    worst = min(iip3[(corner, 3)] for corner in CORNERS)
    verdict = "pass" if worst >= LIMIT_DBM else "fail"

    lines = [
        "# IIP3 sweep",
        "",
        f"Written by kaolna/sweep_record.py (make iip3-sweep) from a run on commit {run_on}, using the command",
        "",
        "    " + " ".join(COMMAND),
        "",
        "The model of each corner is the table that `make model` fitted at that corner (build/model/). Every code "
        f"is swept with two tones at {TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz, from −45 to −5 dBm available "
        "from 50 Ω each, in 1 dB steps. "
        "The transistors of the same corner are run at code 3 at three levels beside it. runs/iip3-sweep.csv holds "
        "every point.",
        "",
        f"Verdict: {verdict}. The lowest extrapolated IIP3 at the top code is {worst:.2f} dBm, "
        f"against the iip3_top limit of at least {LIMIT_DBM:g} dBm.",
        "",
        "## Extrapolated IIP3",
        "",
        "IIP3 is extrapolated from the lower level of the model bench (code 3 at −40 dBm, the other codes at −35 dBm) "
        "as Pin + (Pfund − PIM3)/2, in dBm available from 50 Ω.",
        "",
        "| Corner | Code 3 | Code 2 | Code 1 | Code 0 |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(f"{iip3[(corner, code)]:.2f}" for code in (3, 2, 1, 0)) + " |")

    # Top code every 5 dB, with the transistor points
    lines += ["", "## Top code", "",
              "Output amplitudes of one fundamental and the mean IM3 product at rfout, and the IIP3 extrapolated from "
              "each level. The model holds where IM3 rises 3 dB per dB. Above about −20 dBm its cubic term outgrows "
              "the linear one and its output runs away from the transistors', which compress, so only the low levels "
              "extrapolate and the model is not a compression model.", "",
              "| Corner | Source | Pin (dBm) | Fundamental (mV) | IM3 (µV) | IIP3 (dBm) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for row in rows:
            level = float(row["pavail_dbm"])
            if row["corner"] != corner or int(row["code"]) != 3:
                continue
            if row["source"] == "model" and level % 5:
                continue
            lines.append(f"| {corner} | {row['source']} | {level:g} | {float(row['fund_v']) * 1e3:.3f} | "
                         f"{float(row['im3_v']) * 1e6:.3f} | {float(row['iip3_dbm']):.2f} |")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"iip3-sweep: {verdict}, worst top-code IIP3 {worst:.2f} dBm; wrote {RECORD} and {TABLE}", flush=True)
    if verdict != "pass":
        sys.exit(1)


if __name__ == "__main__":
    main()
