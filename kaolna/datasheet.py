"""Datasheet tables and plots."""

import argparse
import csv
import json
import re
import subprocess
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

from kaolna import fine, post_curves
from kaolna.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BAND = (2.11e9, 2.17e9)
MARK = re.compile(r"<!-- (\w+) -->")
FIGURE = re.compile(r"(\w+) = (\S+)")

# Figures that the model bench prints from the Verilog-A model, not from the transistors
MODEL_FIGURES = ("model.iip3_dbm", "model.gain_error_db")

# Figures that the curves bench prints for each pattern
BAND_FIGURES = (("gain", "min"), ("gain", "max"), ("nf", "min"), ("nf", "max"), ("s11", "max"))

# Header lines that signoff writes above each cell in a run's cells.spice
CELL_LINE = re.compile(r"^\* (\w+)(?:, extracted by (.+))?$")


class Refused(SystemExit):
    """A datasheet that must not be built, with the reason."""

    def __init__(self, reason):
        super().__init__(f"FAIL: {reason}")


def tool_items(report):
    """Failed items of a report that stand open on a pending row of signoff's own fault ('tool:')."""
    found, others = [], []
    checks = report.get("checks", {})
    for name, check in checks.items() if isinstance(checks, dict) else ():
        for item in check.get("items", []) if isinstance(check, dict) else ():
            if item.get("status") in ("pass", "n/a", "note"):
                continue
            pending = str(item.get("pending", ""))
            (found if pending.startswith("tool:") else others).append(f"{name} {item.get('name')}: {pending or item.get('status')}")
    return found, others


def passed(run):
    """The report of a whole run, refused unless it ended SIGNOFF PASS, or SIGNOFF OPEN on pending rows that
    are signoff's own fault alone (reason 'tool:'), whose own checks stand in; those items are returned."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise Refused(f"no report at {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Refused(f"{path} is not JSON: {error}") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if verdict == "PASS":
        return []
    if verdict == "OPEN":
        tool, others = tool_items(report)
        if tool and not others:
            return tool
        raise Refused(f"{path} ended SIGNOFF OPEN on items that are not signoff's own fault: {others or 'none listed'}")
    raise Refused(f"{path} gives the verdict {verdict!r}, and only a run that ended SIGNOFF PASS, or OPEN on "
                  "tool rows alone, is published")


def configuration(path):
    """Corner names and rows of a configuration and its included files; its own rows are the project's."""
    corners, rows = [], []

    def read(file, own):
        text = tomllib.loads(Path(file).read_text())
        included = text.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(ROOT / name if not Path(name).is_absolute() else name, False)
        corners.extend(corner["name"] for corner in text.get("corner", []))
        rows.extend({**row, "project": own} for row in text.get("spec", []))

    read(path, True)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise Refused(f"{path}: a row is named twice")
    if not corners:
        raise Refused(f"{path}: no corner")
    return corners, rows


def read_values(path):
    """Every figure of a run as {row: {where: [values]}}, where is 'CORNER' or 'CORNER sample N'."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"no figures at {path}")
    found = defaultdict(lambda: defaultdict(list))
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise Refused(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise Refused(f"{path}: {record['row']} at {record['where']} is not a number") from None
            if not np.isfinite(value):
                raise Refused(f"{path}: {record['row']} at {record['where']} is {value}")
            found[record["row"]][record["where"]].append(value)
    return found


def applies(row, corners):
    return list(row.get("corners", corners))


def places(row, corner):
    """Where a row's figures stand at a corner: the corner itself, or each of its samples."""
    if "samples" in row:
        return [f"{corner} sample {index}" for index in range(1, int(row["samples"]) + 1)]
    return [corner]


def missing_figures(rows, found, corners):
    """Every place where a row applies and the run holds no figure."""
    missing = []
    for row in rows:
        for corner in applies(row, corners):
            empty = [where for where in places(row, corner) if not found.get(row["name"], {}).get(where)]
            if empty:
                missing.append(f"{row['name']} at {', '.join(empty[:3])}" + (" and more" if len(empty) > 3 else ""))
    return missing


def at_corner(found, name, corner):
    """Every value of a row at a corner, samples included."""
    return [value for where, values in found.get(name, {}).items()
            if where == corner or where.startswith(f"{corner} sample ") for value in values]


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


def cell_sources(path):
    """Netlist of each cell from signoff's header lines in a run's cells.spice: 'schematic' or 'extracted by ...'."""
    lines = Path(path).read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise Refused(f"{path} does not begin as signoff's cells.spice")
    sources = {}
    for line in lines[1:]:
        match = CELL_LINE.match(line.strip())
        if not match:
            continue
        cell, extractor = match.groups()
        if extractor:
            sources[cell] = f"extracted by {extractor}"
        else:
            sources.setdefault(cell, "schematic")
    defined = {line.split()[1].lower() for line in lines
               if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    undefined = [cell for cell in sources if cell.lower() not in defined]
    if undefined or not sources:
        raise Refused(f"{path}: no subcircuit under the header of {undefined or 'any cell'}")
    return sources


def bench_sources(run, bench):
    """Netlist of each cell over every run folder of a bench; a cell that changes between folders is refused."""
    paths = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not paths:
        raise Refused(f"no cells.spice of bench {bench} under {Path(run) / 'spec' / bench}")
    merged = {}
    for path in paths:
        for cell, source in cell_sources(path).items():
            if merged.setdefault(cell, source) != source:
                raise Refused(f"{cell} is {merged[cell]} in one run of bench {bench} and {source} in {path}")
    return merged


def source_word(sources):
    kinds = {"schematic" if source == "schematic" else "extracted" for source in sources.values()}
    return "extracted and schematic" if len(kinds) == 2 else kinds.pop()


def row_source(run, row):
    if row["figure"] in MODEL_FIGURES:
        return "model"
    return source_word(bench_sources(run, row["figure"].split(".")[0]))


def row_table(rows, found, corners, sources):
    """One line a row: its limit, its worst figure at each corner and its netlists."""
    missing = missing_figures(rows, found, corners)
    if missing:
        raise Refused("no figure for " + "; ".join(missing))
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Source |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        cells = []
        for corner in corners:
            numbers = at_corner(found, row["name"], corner)
            cells.append(worst(row, numbers) if corner in applies(row, corners) else "not run")
        marks = [word for word, flag in (("stretch", row.get("stretch")), ("project", row["project"])) if flag]
        name = row["name"] + "".join(f" ({word})" for word in marks)
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {sources[row['name']]} |")
    return "\n".join(lines)


def run_sources(run):
    """Netlist of each cell over every bench of a run."""
    merged = {}
    benches = sorted(path.name for path in (Path(run) / "spec").iterdir() if path.is_dir())
    for bench in benches:
        for cell, source in bench_sources(run, bench).items():
            if merged.setdefault(cell, source) != source:
                raise Refused(f"{cell} is {merged[cell]} in one bench of {run} and {source} in bench {bench}")
    return merged


def netlist_table(runs):
    """Each cell's netlist in each run, as the runs' cells.spice record it."""
    sources = {label: run_sources(run) for label, run in runs.items()}
    cells = list(dict.fromkeys(cell for found in sources.values() for cell in found))
    lines = ["| Cell | " + " | ".join(runs) + " |", "|---|" + "---|" * len(runs)]
    for cell in cells:
        lines.append(f"| {cell} | " + " | ".join(found.get(cell, "not simulated") for found in sources.values()) + " |")
    return "\n".join(lines)


def read_figures(path):
    """Figures printed as 'name = value' in a post script's log."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"no output at {path}")
    figures = defaultdict(list)
    for line in path.read_text().splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            try:
                figures[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise Refused(f"{path}: {line.strip()!r} is not a figure") from None
    return figures


def curve_figures(base, corners):
    """Band figures of every pattern at each corner, from the curves bench's output."""
    figures = {}
    for corner in corners:
        log = Path(base) / "spec" / "curves" / corner / "post.log"
        printed = read_figures(log)
        wanted = [f"{quantity}_k{units}_{kind}_db" for units in fine.UNITS for quantity, kind in BAND_FIGURES]
        wrong = [name for name in wanted if len(printed.get(name, [])) != 1]
        if wrong:
            raise Refused(f"{log} does not give {', '.join(wrong[:3])}" + (" and more" if len(wrong) > 3 else "")
                          + " once")
        figures[corner] = {name: printed[name][0] for name in wanted}
    return figures


def pattern_cells(units):
    codes = {value: code for code, value in fine.CODE_UNITS.items()}
    gc2, gc1, gc0 = fine.pins_of_units(units)
    return f"| {gc2} {gc1} {gc0} | {units} | {codes.get(units, 'none')} |"


def modes_tables(figures, corners):
    """Gain and noise figure of every pattern across the band at each corner, most units first."""
    tables = {}
    for quantity in ("gain", "nf"):
        lines = [f"| gc2 gc1 gc0 | Units | Code | " + " | ".join(corners) + " |",
                 "|---|---|---|" + "---|" * len(corners)]
        for units in sorted(fine.UNITS, reverse=True):
            spans = [f"{figures[corner][f'{quantity}_k{units}_min_db']:.2f} to "
                     f"{figures[corner][f'{quantity}_k{units}_max_db']:.2f}" for corner in corners]
            lines.append(pattern_cells(units) + " " + " | ".join(spans) + " |")
        tables[quantity] = "\n".join(lines)
    worst_s11 = max(figures[corner][f"s11_k{units}_max_db"] for corner in corners for units in fine.UNITS)
    tables["s11"] = f"{worst_s11:.1f}"
    return tables


def rest_levels(base, corners):
    """Rest levels of rfout and ibias at the top code, from the curves bench's op records."""
    levels = {}
    for corner in corners:
        record = read_wrdata(Path(base) / "spec" / "curves" / corner / "op_k8.txt")
        if "v(rfout)" not in record or "v(ibias)" not in record:
            raise Refused(f"the curves op record at {corner} has no v(rfout) or v(ibias)")
        levels[corner] = (float(record["v(rfout)"][0]), float(record["v(ibias)"][0]))
    return {"rfout_tt": f"{levels['tt'][0]:.2f}", "rfout_least": f"{min(rfout for rfout, _ in levels.values()):.2f}",
            "ibias_tt": f"{levels['tt'][1]:.2f}"}


def standby_table(found, corners):
    """Standby current and wake time at each corner, from the rows standby and wake."""
    lines = ["| Corner | Current with en low (µA) | Time to wake (µs) |", "|---|---|---|"]
    for corner in corners:
        current, wake = at_corner(found, "standby", corner), at_corner(found, "wake", corner)
        if not current or not wake:
            raise Refused(f"no standby or wake figure at {corner}")
        lines.append(f"| {corner} | {max(current):.3f} | {max(wake):.2f} |")
    return "\n".join(lines)


def summary(found, corners):
    """Top gain at tt and at its worst corner, and supply power at tt, for the opening paragraph."""
    gains = {corner: at_corner(found, "gain_top", corner) for corner in corners}
    power = at_corner(found, "power", "tt")
    if not power or not all(gains.values()):
        raise Refused("no power figure at tt or no top gain at some corner")
    least = {corner: min(values) for corner, values in gains.items()}
    return {"gain_tt": f"{least['tt']:.1f}", "gain_least": f"{min(least.values()):.1f}",
            "power_tt": f"{max(power):.1f}"}


def switching_table(run, corners):
    """Longest settling and lowest casc of the code changes at each corner, from the tran bench's output."""
    lines = ["| Corner | Longest settling to 0.1 dB (ns) | Lowest casc during a change (V) |", "|---|---|---|"]
    for corner in corners:
        log = Path(run) / "spec" / "tran" / corner / "post.log"
        figures = read_figures(log)
        if not figures["settle_ns"] or not figures["casc_min_v"]:
            raise Refused(f"{log} holds no settling or casc figure")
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
        raise Refused(f"{path} holds no sweep point")
    return rows


def iip3_table(sweep, corners):
    """Model IIP3 of every corner and code at the model bench's lower level."""
    lower = {3: -40.0, 2: -35.0, 1: -35.0, 0: -35.0}
    lines = ["| Corner | Code 3 | Code 2 | Code 1 | Code 0 |", "|---|---|---|---|---|"]
    for corner in corners:
        cells = []
        for code in (3, 2, 1, 0):
            found = [row["iip3"] for row in sweep if row["corner"] == corner and row["source"] == "model"
                     and row["code"] == code and abs(row["pin"] - lower[code]) < 1e-6]
            if len(found) != 1:
                raise Refused(f"no single model point at {corner} code {code} {lower[code]} dBm")
            cells.append(f"{found[0]:.2f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def save(plt, fig, axis, path):
    axis.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}", flush=True)


def plots(folder, found, sweep, corners, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    style = dict(figsize=(5.0, 3.2), dpi=100)
    curves = {code: post_curves.curve(folder, units) for code, units in fine.CODE_UNITS.items()}

    # Gain, match and noise figure per code
    for kind, label in (("gain", "Gain to rfout (dB)"), ("s11", "S11 (dB)"), ("nf", "Noise figure (dB)")):
        fig, axis = plt.subplots(**style)
        for code in (3, 2, 1, 0):
            curve = curves[code]
            if kind == "gain":
                y = curve["gain_db"]
            elif kind == "s11":
                y = 20 * np.log10(np.abs((curve["zin"] - 50) / (curve["zin"] + 50)))
            else:
                y = curve["nf_db"]
            axis.plot(curve["frequency"] / 1e9, y, label=f"code {code}")
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel(label)
        axis.legend(fontsize=8)
        save(plt, fig, axis, out / f"{kind}.png")

    # Step error over corners and samples
    fig, axis = plt.subplots(**style)
    for index, corner in enumerate(corners):
        steps = np.array(at_corner(found, "gain_step", corner))
        if steps.size:
            jitter = index + np.linspace(-0.3, 0.3, steps.size)
            axis.plot(jitter, steps - 6.02, ".", markersize=2)
    axis.axhline(1.5, color="k", linewidth=0.8)
    axis.axhline(-1.5, color="k", linewidth=0.8)
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("Step error from 6.02 dB (dB)")
    save(plt, fig, axis, out / "steps.png")

    # IIP3 sweep at the top code: model lines, transistor points
    fig, axis = plt.subplots(**style)
    for corner in corners:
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


def verdict_text(opened, labels):
    """How each run ended, with the tool rows that left one open."""
    parts = []
    for run, items in opened.items():
        if not items:
            parts.append(f"`signoff run {labels[run]}` ended SIGNOFF PASS.")
            continue
        reasons = sorted({item.split(": ", 1)[1] for item in items})
        parts.append(f"`signoff run {labels[run]}` ended SIGNOFF OPEN, and every item left open is a fault of signoff "
                     f"itself, listed in signoff/pending with the own check that stands in: " + " ".join(reasons) + ".")
    return " ".join(parts)


def lef_pins(path):
    """Box of a LEF macro in the layout's coordinates, and each pin's layer and rectangles in LEF order."""
    if not Path(path).is_file():
        raise Refused(f"no LEF at {path}: run make lef")
    size, origin, pins, pin, layer = None, (0.0, 0.0), {}, None, None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        try:
            if words[0] == "SIZE" and len(words) >= 4:
                size = (float(words[1]), float(words[3]))
            elif words[0] == "ORIGIN" and len(words) >= 3:
                origin = (float(words[1]), float(words[2]))
            elif words[0] == "PIN" and len(words) > 1:
                pin = pins.setdefault(words[1], [])
            elif words[0] == "END" and len(words) > 1 and pin is not None and words[1] in pins:
                pin = None
            elif words[0] == "LAYER" and pin is not None:
                layer = words[1]
            elif words[0] == "RECT" and pin is not None:
                pin.append((layer, *(float(word) for word in words[1:5])))
        except ValueError:
            raise Refused(f"{path}: unparsed {line.strip()!r}") from None
    if size is None or not pins or any(not shapes for shapes in pins.values()):
        raise Refused(f"{path}: no SIZE, no PIN or a PIN without a shape")
    box = (0.0 - origin[0] + 0.0, 0.0 - origin[1] + 0.0, size[0] - origin[0], size[1] - origin[1])
    return box, pins


def pin_table(path):
    """Pin map of the core: each pin's layer and where it meets the core's edge, or its centre inside."""
    box, pins = lef_pins(path)
    x0, y0, x1, y1 = box
    lines = ["| Pin | Layer | Place | Position (µm) |", "|---|---|---|---|"]
    for name, shapes in pins.items():
        layers = sorted({shape[0] for shape in shapes})
        left, bottom = min(shape[1] for shape in shapes), min(shape[2] for shape in shapes)
        right, top = max(shape[3] for shape in shapes), max(shape[4] for shape in shapes)
        edges = [(side, span) for side, touch, span in (
            ("left edge", left <= x0, (bottom, top)), ("right edge", right >= x1, (bottom, top)),
            ("bottom edge", bottom <= y0, (left, right)), ("top edge", top >= y1, (left, right))) if touch]
        if edges:
            side, (low, high) = edges[0]
            axis = "y" if "left" in side or "right" in side else "x"
            place, position = side, f"{axis} {low:.2f} to {high:.2f}"
        else:
            place, position = "inside", f"centre ({(left + right) / 2:.1f}, {(bottom + top) / 2:.1f})"
        lines.append(f"| {name} | {', '.join(layers)} | {place} | {position} |")
    width, height = x1 - x0, y1 - y0
    size = f"{width:.1f} × {height:.2f} µm ({width * height / 1e6:.4f} mm²)"
    span = f"x {x0:g} to {x1:g} and y {y0:g} to {y1:g}".replace("-", "−")
    return "\n".join(lines), size, span


# Least top gain, worst S11 and worst NF of the previous release (leaves extracted alone, routes as
# estimated wire loads, no pads), from the whole run of CI on commit 97903ea
PREVIOUS_RELEASE = {
    "gain_top": {"tt": 19.38, "ss_hot": 18.44, "ss_cold": 19.65, "ff_cold": 19.19, "ff_hot": 18.21},
    "s11": {"tt": -19.64, "ss_hot": -18.06, "ss_cold": -21.32, "ff_cold": -14.82, "ff_hot": -14.97},
    "nf_top": {"tt": 2.04, "ss_hot": 2.66, "ss_cold": 1.64, "ff_cold": 1.60, "ff_hot": 2.55},
}


def release_table(found, corners):
    """Gain, S11 and NF at every corner, the previous release against the whole extracted core."""
    lines = ["| Corner | Gain, previous (dB) | Gain, whole core (dB) | S11, previous (dB) | S11, whole core (dB) "
             "| NF, previous (dB) | NF, whole core (dB) |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        now = {}
        for name, pick in (("gain_top", min), ("s11", max), ("nf_top", max)):
            numbers = at_corner(found, name, corner)
            if not numbers:
                raise Refused(f"no figure for {name} at {corner}")
            now[name] = pick(numbers)
        cells = [f"{PREVIOUS_RELEASE[name][corner]:.2f} | {now[name]:.2f}" for name in ("gain_top", "s11", "nf_top")]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise Refused("git describe failed, so the run cannot be named")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/kaolna.toml")
    parser.add_argument("--core-config", default="signoff/core.toml")
    parser.add_argument("--run", default="build/signoff/kaolna")
    parser.add_argument("--core", default="build/signoff/core")
    parser.add_argument("--curves", default="build/datasheet/curves")
    parser.add_argument("--sweep", default="runs/iip3-sweep.csv")
    parser.add_argument("--lef", default="build/lef/kaolna_core.lef")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--commit", default=None, help="the commit the runs were made on, if not the current one")
    args = parser.parse_args()

    # Accept only whole runs that passed
    name = args.commit or commit()
    print(f"reading the runs of commit {name}", flush=True)
    opened = {}
    for run in (args.run, args.core):
        opened[run] = passed(run)
        print(f"{run}: SIGNOFF {'OPEN on tool rows alone' if opened[run] else 'PASS'}", flush=True)

    # Read the rows, their figures and their netlists
    corners, rows = configuration(ROOT / args.config)
    core_corners, core_rows = configuration(ROOT / args.core_config)
    found = read_values(Path(args.run) / "spec" / "values.csv")
    core_found = read_values(Path(args.core) / "spec" / "values.csv")
    sources = {row["name"]: row_source(args.run, row) for row in rows}
    core_sources = {row["name"]: row_source(args.core, row) for row in core_rows}
    print(f"{len(rows)} rows and {len(core_rows)} core rows", flush=True)

    # Read the curves at every corner, made on the whole run's netlists
    whole = run_sources(args.run)
    changed = [cell for cell, source in bench_sources(args.curves, "curves").items() if whole.get(cell) != source]
    if changed:
        raise Refused(f"the curves in {args.curves} ran {', '.join(changed)} on other netlists than {args.run}")
    modes = modes_tables(curve_figures(args.curves, corners), corners)
    folder = Path(args.curves) / "spec" / "curves" / "tt"
    sweep = read_sweep(args.sweep)
    pins, core_size, core_span = pin_table(args.lef)

    # Fill the template
    blocks = {
        "rows": row_table(rows, found, corners, sources),
        "core": row_table(core_rows, core_found, core_corners, core_sources),
        "netlists": netlist_table({"signoff/kaolna.toml": args.run, "signoff/core.toml": args.core}),
        "run": f"commit {name}",
        "verdicts": verdict_text(opened, {args.run: "signoff/kaolna.toml", args.core: "signoff/core.toml"}),
        "modes_gain": modes["gain"],
        "modes_nf": modes["nf"],
        "modes_s11": modes["s11"],
        "standby": standby_table(found, corners),
        "switching": switching_table(args.run, corners),
        "iip3": iip3_table(sweep, corners),
        "pins_layout": pins,
        "release": release_table(found, corners),
        "core_size": core_size,
        "core_span": core_span,
        **summary(found, corners),
        **rest_levels(args.curves, corners),
        "generated": f"Generated by `make datasheet` (kaolna/datasheet.py) from doc/datasheet.in.md and the runs of "
                     f"commit {name}; edit the template, not this file.",
    }
    text = Path(args.template).read_text()
    unknown = set(MARK.findall(text)) - set(blocks)
    if unknown:
        raise Refused(f"the template names unknown blocks {sorted(unknown)}")
    text = MARK.sub(lambda match: blocks[match.group(1)], text)

    # Write the plots first, so that a failed plot leaves the old datasheet
    plots(folder, found, sweep, corners, Path(args.plots))
    Path(args.out).write_text(text)
    print(f"wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
