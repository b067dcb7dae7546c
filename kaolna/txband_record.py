"""Transmit-band record."""

import json
import math
import shutil
import subprocess
import sys
import tomllib
import time
from pathlib import Path

from kaolna import txband
from kaolna.sweep_record import commit

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
OUT = Path("build/signoff/tx-band")
RECORD = Path("runs/tx-band.md")
COMMAND = ["signoff", "sim", "bench/txband.toml", "txband", "--corner", ",".join(CORNERS), "-j", "5",
           "--out", str(OUT)]


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return float(value)


def check_result(result):
    """Refuse a corner result that lacks a figure or holds a garbled one; return its errors."""
    if not isinstance(result, dict) or not isinstance(result.get("errors"), list):
        raise ValueError("no error list")
    if result["errors"]:
        return [str(error) for error in result["errors"]]
    try:
        for name in ("temp", "vdd"):
            _number(result[name], name)
        for name in ("i_m1", "i_follower"):
            _number(result["bias"][name], name)
        for label in ("1760", "1950", "2140"):
            _number(result["small_signal"][label]["gain_db"], f"gain at {label} MHz")
        two_tone, blocker = result["two-tone"], result["blocker"]
        for name in ("slope", "iip3_dbm", "from_level_dbm"):
            _number(two_tone[name], f"two-tone {name}")
        for point in two_tone["points"]:
            for name in ("level_dbm", "tx_in", "other_in", "im3_out", "iip3_dbm"):
                _number(point[name], f"two-tone point {name}")
        for row in two_tone["tried"]:
            _number(row["slope"], "slope of a tried pair")
        for name in ("signal_dbm", "reference_out", "p1db_dbm"):
            _number(blocker[name], f"blocker {name}")
        for point in blocker["points"]:
            for name in ("level_dbm", "signal_out", "change_db"):
                _number(point[name], f"blocker point {name}")
    except (KeyError, TypeError) as error:
        raise ValueError(f"missing entry {error}") from None
    if not two_tone["points"] or not blocker["points"]:
        raise ValueError("no measured points")
    return []


def read_corner(folder):
    """A corner's result and its errors; a missing or garbled result is an error of its own."""
    path = Path(folder) / txband.RESULT
    if not path.is_file():
        log = Path(folder) / "command.log"
        lines = [line for line in log.read_text().splitlines() if line.strip()] if log.is_file() else []
        return None, [f"no result ({lines[-1] if lines else 'no log'})"]
    try:
        result = json.loads(path.read_text())
        return result, check_result(result)
    except ValueError as error:
        return None, [f"{path.name} is garbled: {error}"]


def _mv(volts):
    return f"{volts * 1e3:.3f}"


def _uv(volts):
    return f"{volts * 1e6:.2f}"


def write_record(path, results, errors, run_on, minutes, general=()):
    failed = [corner for corner in CORNERS if errors[corner]]
    if failed:
        verdict = f"Failed: {', '.join(failed)}. Their errors are listed below."
    elif general:
        verdict = "The run failed, as listed below."
    else:
        verdict = "Every corner ran and gave every figure."
    good = [corner for corner in CORNERS if not errors[corner]]
    lines = [
        "# Transmit-band behaviour",
        "",
        "Written by kaolna/txband_record.py (make tx-band) from a run on commit " + run_on + ", using the command",
        "",
        "    " + " ".join(COMMAND),
        "",
        f"The run took {minutes:.1f} minutes. {verdict}",
        "",
        "The transistor-level macro runs at code 3 (gc0, gc1 and gc2 high, en high) in the bench fixture "
        "(bench/fixture.spice, bench/supplies.spice), driven from a 50 Ω source. The drawn cells ("
        f"{', '.join(drawn_cells())}) are simulated from their extracted netlists. The transmitter tone is at {txband.TX / 1e6:g} MHz. Every tone is read from the window "
        f"{txband.WINDOW[0] * 1e9:g} to {txband.WINDOW[1] * 1e9:g} ns of a transient with a 10 ps largest step, "
        "which holds a whole number of periods of every tone and product. The bias is checked with "
        "kaolna/opcheck.py before any figure.",
        "",
        "| Corner | Temperature (°C) | vdd (V) | M1 (mA) | Follower (mA) | Gain at 1760 MHz (dB) "
        "| Gain at 1950 MHz (dB) | Gain at 2140 MHz (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        result = results.get(corner) or {}
        bias, gains = result.get("bias"), result.get("small_signal")
        if not bias or not gains:
            lines.append(f"| {corner} | failed | | | | | | |")
            continue
        lines.append(f"| {corner} | {result['temp']:g} | {result['vdd']:g} | {bias['i_m1'] * 1e3:.3f} | "
                     f"{bias['i_follower'] * 1e3:.3f} | "
                     + " | ".join(f"{gains[label]['gain_db']:.2f}" for label in ("1760", "1950", "2140")) + " |")
    lines += [
        "",
        "The gains are small-signal AC gains from rfin to rfout.",
        "",
        "## Out-of-band IIP3",
        "",
        f"Two tones at {txband.TX / 1e6:g} and {txband.OTHER / 1e6:g} MHz, equal in available power, make an IM3 "
        f"product at {(2 * txband.TX - txband.OTHER) / 1e6:g} MHz in the receive band. The product at rfout is "
        "referred to rfin through the small-signal gain at 2140 MHz and set against the tones at rfin, taken as "
        "(A1950² A1760)^(1/3) because the product grows with that combination. The IIP3 is the available power "
        "per tone at which the two would meet, Pavail + 10 log10(Atone / AIM3,referred), taken from the lower "
        "level of the first pair whose IM3 rises 3 ± 0.2 dB per dB. The pairs are tried in the order "
        + ", ".join(f"{low:g}/{high:g}" for low, high in txband.PAIRS) + " dBm per tone.",
        "",
        "| Corner | Levels (dBm) | IM3 slope | IIP3 (dBm) |",
        "|---|---|---|---|",
    ]
    for corner in good:
        two_tone = results[corner]["two-tone"]
        levels = "/".join(f"{level:g}" for level in two_tone["levels_dbm"])
        lines.append(f"| {corner} | {levels} | {two_tone['slope']:.3f} | {two_tone['iip3_dbm']:.2f} |")
    lines += ["", "Every level run, with the IIP3 that each gives on its own:", "",
              "| Corner | Pavail (dBm) | 1950 MHz at rfin (mV) | 1760 MHz at rfin (mV) | IM3 at rfout (µV) "
              "| IIP3 (dBm) |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for point in ((results.get(corner) or {}).get("two-tone") or {}).get("points", []):
            lines.append(f"| {corner} | {point['level_dbm']:g} | {_mv(point['tx_in'])} | {_mv(point['other_in'])} | "
                         f"{_uv(point['im3_out'])} | {point['iip3_dbm']:.2f} |")
    lines += ["", "Every pair tried:", "", "| Corner | Levels (dBm) | IM3 slope | Cubic |", "|---|---|---|---|"]
    for corner in CORNERS:
        for row in ((results.get(corner) or {}).get("two-tone") or {}).get("tried", []):
            lines.append(f"| {corner} | {row['levels'][0]:g}/{row['levels'][1]:g} | {row['slope']:.3f} | "
                         f"{'yes' if row['cubic'] else 'no'} |")

    lines += [
        "",
        "## Blocker compression",
        "",
        f"A {txband.SIGNAL_DBM:g} dBm signal at {txband.RX / 1e6:g} MHz runs once alone and then under a "
        f"blocker at {txband.TX / 1e6:g} MHz. The blocker rises in {txband.BLOCKER_COARSE:g} dB steps from "
        f"{txband.BLOCKER_START:g} dBm until the signal at rfout has lost {txband.COMPRESSION_DB:g} dB, "
        f"then in {txband.BLOCKER_FINE:g} dB steps inside the last coarse step. The 1 dB blocker level is "
        "interpolated linearly in dB between the two fine steps around it.",
        "",
        "| Corner | Signal alone at rfout (mV) | 1 dB blocker level (dBm) |",
        "|---|---|---|",
    ]
    for corner in good:
        blocker = results[corner]["blocker"]
        lines.append(f"| {corner} | {blocker['reference_out'] * 1e3:.4f} | {blocker['p1db_dbm']:.2f} |")
    lines += ["", "Every blocker level run:", "",
              "| Corner | Blocker (dBm) | Signal at rfout (mV) | Gain change (dB) |", "|---|---|---|---|"]
    for corner in CORNERS:
        points = ((results.get(corner) or {}).get("blocker") or {}).get("points", [])
        for point in sorted(points, key=lambda row: row["level_dbm"]):
            lines.append(f"| {corner} | {point['level_dbm']:g} | {point['signal_out'] * 1e3:.4f} | "
                         f"{point['change_db']:+.3f} |")

    lines += ["", "## Failures", ""]
    lines += [f"- {error}" for error in general]
    for corner in failed:
        lines += [f"- {corner}: {error}" for error in errors[corner]]
    if not failed and not general:
        lines.append("None.")
    Path(path).parent.mkdir(exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return failed


def drawn_cells(config="signoff/kaolna.toml"):
    """Cells that signoff/kaolna.toml simulates from an extracted netlist."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    return [cell["name"] for cell in cells if "extracted" in cell]


def main():
    run_on = commit()

    # Run every corner from an empty folder
    shutil.rmtree(OUT, ignore_errors=True)
    print("running: " + " ".join(COMMAND), flush=True)
    start = time.monotonic()
    result = subprocess.run(COMMAND)
    minutes = (time.monotonic() - start) / 60.0

    # Read each corner, a failed one as well
    results, errors = {}, {}
    for corner in CORNERS:
        results[corner], errors[corner] = read_corner(OUT / "spec" / "txband" / corner)
        state = "failed: " + "; ".join(errors[corner]) if errors[corner] else "done"
        print(f"{corner}: {state}", flush=True)
    general = [f"signoff sim exited with {result.returncode}"] if result.returncode != 0 else []

    failed = write_record(RECORD, results, errors, run_on, minutes, general)
    print(f"tx-band: wrote {RECORD} after {minutes:.1f} minutes; "
          + (f"failed at {', '.join(failed)}" if failed else "every corner ran"), flush=True)
    if failed or general:
        sys.exit(1)


if __name__ == "__main__":
    main()
