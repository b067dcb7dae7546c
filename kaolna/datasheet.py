"""Datasheet tables and plots."""

import argparse
import csv
import re
import subprocess
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

from kaolna import freq, noise
from kaolna.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CODES = {3: 7, 2: 3, 1: 1, 0: 0}
BAND = (2.11e9, 2.17e9)
MARK = re.compile(r"<!-- (\w+) -->")


def limits(path):
    """Rows of a limits file by name, in file order."""
    rows = {}
    for row in tomllib.loads(Path(path).read_text())["spec"]:
        rows[row["name"]] = row
    return rows


def values(path):
    """Every figure of a whole run, as {row: {corner: [values]}} and each row's netlist words."""
    found = defaultdict(lambda: defaultdict(list))
    sources = defaultdict(set)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(" sample ")[0]
            found[record["row"]][corner].append(float(record["value"]))
            sources[record["row"]].add(record["netlist"])
    return found, sources


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def worst(row, numbers):
    """The value nearest a limit, or the span where a row has both limits."""
    if "min" in row and "max" in row:
        return f"{min(numbers):.2f} to {max(numbers):.2f}"
    if "min" in row:
        return f"{min(numbers):.2f}"
    return f"{max(numbers):.2f}"


def row_table(rows, found, sources, source_word):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row in rows.items():
        cells = []
        for corner in CORNERS:
            numbers = found.get(name, {}).get(corner)
            cells.append(worst(row, numbers) if numbers else "not run")
        stretch = " (stretch)" if row.get("stretch") else ""
        source = source_word(name, sources.get(name, set()))
        lines.append(f"| {name}{stretch} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def kaolna_source(name, netlists):
    if name.startswith(("iip3", "model")):
        return "model"
    return "extracted core" if netlists else "not run"


def core_source(name, netlists):
    return "extracted" if netlists else "not run"


def switching_table(run):
    """Longest settling and lowest casc of the code changes at each corner, from the tran bench's output."""
    lines = ["| Corner | Longest settling to 0.1 dB (ns) | Lowest casc during a change (V) |", "|---|---|---|"]
    for corner in CORNERS:
        log = Path(run) / "spec" / "tran" / corner / "post.log"
        if not log.is_file():
            raise SystemExit(f"FAIL: no tran output at {log}")
        figures = defaultdict(list)
        for line in log.read_text().splitlines():
            match = re.fullmatch(r"(settle_ns|casc_min_v) = (\S+)", line.strip())
            if match:
                figures[match.group(1)].append(float(match.group(2)))
        if not figures["settle_ns"] or not figures["casc_min_v"]:
            raise SystemExit(f"FAIL: {log} holds no settling or casc figure")
        lines.append(f"| {corner} | {max(figures['settle_ns']):.1f} | {min(figures['casc_min_v']):.3f} |")
    return "\n".join(lines)


def read_sweep(path):
    """Rows of the IIP3 sweep record as dicts with numbers."""
    rows = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            rows.append({"corner": record["corner"], "source": record["source"], "code": int(record["code"]),
                         "pin": float(record["pavail_dbm"]), "fund": float(record["fund_v"]),
                         "im3": float(record["im3_v"]), "iip3": float(record["iip3_dbm"])})
    if not rows:
        raise SystemExit(f"FAIL: {path} holds no sweep point")
    return rows


def iip3_table(sweep):
    """Model IIP3 of every corner and code at the model bench's lower level."""
    lower = {3: -40.0, 2: -35.0, 1: -35.0, 0: -35.0}
    lines = ["| Corner | Code 3 | Code 2 | Code 1 | Code 0 |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        cells = []
        for code in (3, 2, 1, 0):
            found = [row["iip3"] for row in sweep if row["corner"] == corner and row["source"] == "model"
                     and row["code"] == code and abs(row["pin"] - lower[code]) < 1e-6]
            if len(found) != 1:
                raise SystemExit(f"FAIL: no single model point at {corner} code {code} {lower[code]} dBm")
            cells.append(f"{found[0]:.2f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def curve_folder(base):
    folder = Path(base) / "spec" / "curves" / "tt"
    if not (folder / "curve_p7.txt").is_file():
        raise SystemExit(f"FAIL: no curves run in {folder}")
    return folder


def pattern_table(folder):
    lines = ["| gc2 gc1 gc0 | Units to the load | Code | Gain at 2140 MHz (dB) | S11 at 2140 MHz (dB) |",
             "|---|---|---|---|---|"]
    codes = {pattern: code for code, pattern in CODES.items()}
    for pattern in range(7, -1, -1):
        curve = read_wrdata(folder / f"curve_p{pattern}.txt", complex_names=["zin"])
        centre = np.flatnonzero(freq.same(curve["frequency"], 2.14e9))[0]
        zin = curve["zin"][centre]
        units = 1 + (pattern & 1) + 2 * ((pattern >> 1) & 1) + 4 * ((pattern >> 2) & 1)
        code = codes.get(pattern, "none")
        lines.append(f"| {pattern >> 2 & 1} {pattern >> 1 & 1} {pattern & 1} | {units} | {code} | "
                     f"{curve['gain_db'][centre]:.2f} | {20 * np.log10(abs((zin - 50) / (zin + 50))):.1f} |")
    return "\n".join(lines)


def save(plt, fig, axis, path):
    axis.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}", flush=True)


def plots(folder, found, sweep, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    style = dict(figsize=(5.0, 3.2), dpi=100)

    # Gain and match per code
    for kind in ("gain", "s11"):
        fig, axis = plt.subplots(**style)
        for code, pattern in CODES.items():
            curve = read_wrdata(folder / f"curve_p{pattern}.txt", complex_names=["zin"])
            if kind == "gain":
                y = curve["gain_db"]
            else:
                y = 20 * np.log10(np.abs((curve["zin"] - 50) / (curve["zin"] + 50)))
            axis.plot(curve["frequency"] / 1e9, y, label=f"code {code}")
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel("Gain to rfout (dB)" if kind == "gain" else "S11 (dB)")
        axis.legend(fontsize=8)
        save(plt, fig, axis, out / f"{kind}.png")

    # Noise figure at the top code
    frequency, nf = noise.nf_from_folder(folder)
    fig, axis = plt.subplots(**style)
    axis.plot(frequency / 1e9, nf)
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF at code 3 (dB)")
    save(plt, fig, axis, out / "nf.png")

    # Step error over corners and samples
    fig, axis = plt.subplots(**style)
    for index, corner in enumerate(CORNERS):
        steps = np.array(found["gain_step"].get(corner, []))
        if steps.size:
            jitter = index + np.linspace(-0.3, 0.3, steps.size)
            axis.plot(jitter, steps - 6.02, ".", markersize=2)
    axis.axhline(1.5, color="k", linewidth=0.8)
    axis.axhline(-1.5, color="k", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("Step error from 6.02 dB (dB)")
    save(plt, fig, axis, out / "steps.png")

    # IIP3 sweep at the top code: model lines, transistor points
    fig, axis = plt.subplots(**style)
    for corner in CORNERS:
        model = [row for row in sweep if row["corner"] == corner and row["source"] == "model" and row["code"] == 3]
        points = [row for row in sweep if row["corner"] == corner and row["source"] == "transistor"]
        pin = [row["pin"] for row in model]
        line, = axis.plot(pin, [20 * np.log10(row["fund"]) for row in model], label=corner)
        axis.plot(pin, [20 * np.log10(row["im3"]) for row in model], "--", color=line.get_color())
        axis.plot([row["pin"] for row in points], [20 * np.log10(row["fund"]) for row in points], "o",
                  color=line.get_color(), markersize=3)
        axis.plot([row["pin"] for row in points], [20 * np.log10(row["im3"]) for row in points], "s",
                  color=line.get_color(), markersize=3)
    axis.set_xlabel("Available power per tone (dBm)")
    axis.set_ylabel("Tone and IM3 at rfout (dBV)")
    axis.legend(fontsize=7)
    save(plt, fig, axis, out / "iip3.png")

def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("FAIL: git describe failed, so the run cannot be named")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/kaolna")
    parser.add_argument("--core", default="build/signoff/core")
    parser.add_argument("--curves", default="build/datasheet/curves")
    parser.add_argument("--sweep", default="runs/iip3-sweep.csv")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--commit", default=None, help="the commit the runs were made on, if not the current one")
    args = parser.parse_args()

    # Read the whole runs
    name = args.commit or commit()
    print(f"reading the runs of commit {name}", flush=True)
    found, sources = values(Path(args.run) / "spec" / "values.csv")
    core_found, core_sources = values(Path(args.core) / "spec" / "values.csv")
    folder = curve_folder(args.curves)
    sweep = read_sweep(args.sweep)

    # Fill the template
    blocks = {
        "rows": row_table(limits(ROOT / "signoff/kaolna.limits.toml"), found, sources, kaolna_source),
        "core": row_table(limits(ROOT / "signoff/core.limits.toml"), core_found, core_sources, core_source),
        "run": f"commit {name}",
        "patterns": pattern_table(folder),
        "switching": switching_table(args.run),
        "iip3": iip3_table(sweep),
        "generated": f"Generated by `make datasheet` (kaolna/datasheet.py) from doc/datasheet.in.md and the runs of "
                     f"commit {name}; edit the template, not this file.",
    }
    text = Path(args.template).read_text()
    missing = set(MARK.findall(text)) - set(blocks)
    if missing:
        raise SystemExit(f"FAIL: the template names unknown blocks {sorted(missing)}")
    text = MARK.sub(lambda match: blocks[match.group(1)], text)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}", flush=True)

    plots(folder, found, sweep, ROOT / "doc" / "plots")


if __name__ == "__main__":
    main()
