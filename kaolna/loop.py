"""Loop-gain bench of the bias loops."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from kaolna import model, opcheck
from kaolna.model import run_deck
from kaolna.report import emit_table
from kaolna.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CELL = "kaolna_core"
CODE = 3

# Each loop by the net it drives, with the devices whose gates break it, in the order of the figures
LOOPS = {
    "vg": tuple(f"Xbias.XMrep{unit}" for unit in "abcdefgh"),
    "vbn": ("Xbias.XMbn",),
}

# A loop must start as negative feedback, T real and positive within this angle at the first frequency
LOW_END_PHASE = 45.0

_MOS = re.compile(r"sg13_\w+_[np]mos$", re.I)


def phase_margin(freq, t):
    """Crossover frequency and phase margin in degrees of a loop gain T sampled over freq."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.shape != t.shape or freq.size < 2:
        raise ValueError(f"loop gain needs two equal vectors of two points or more, has {freq.shape} and {t.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise ValueError("loop gain holds a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies are not positive and increasing")
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")

    # Check for negative feedback at the low end
    start = math.degrees(np.angle(t[0]))
    if magnitude[0] <= 1:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, not above 1")
    if abs(start) > LOW_END_PHASE:
        raise ValueError(f"T has phase {start:.1f} deg at {freq[0]:.3g} Hz, so it is not negative feedback "
                         f"or a pole lies below the sweep")

    # Find the one crossing of |T| = 1
    above = magnitude >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise ValueError(f"|T| stays above 1 up to {freq[-1]:.3g} Hz, no crossover in the sweep")
    if crossings.size > 1:
        where = ", ".join(f"{freq[k] / 1e6:.4g}" for k in crossings)
        raise ValueError(f"|T| crosses 1 {crossings.size} times, near {where} MHz")
    k = crossings[0]

    # Interpolate the crossover in log-log and the unwrapped phase in log frequency
    log_freq = np.log(freq[k:k + 2])
    log_magnitude = np.log(magnitude[k:k + 2])
    share = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    log_fc = log_freq[0] + share * (log_freq[1] - log_freq[0])
    phase = np.unwrap(np.angle(t))[k:k + 2]
    phase_fc = phase[0] + share * (phase[1] - phase[0])
    return float(math.exp(log_fc)), float(180.0 + math.degrees(phase_fc))


def figures(results):
    """Printed figures of the loops, each result a (crossover in Hz, margin in degrees) pair by loop name."""
    rows = [("loop_pm_deg", min(margin for _, margin in results.values()))]
    for name, (fc, margin) in results.items():
        rows += [(f"{name}_loop_pm_deg", margin), (f"{name}_loop_fc_mhz", fc / 1e6)]
    return rows


def _logical_lines(lines):
    """Lines with their continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _subckt_span(lines, cell):
    """First and last line index of the one subcircuit named cell."""
    starts = [index for index, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell]
    if len(starts) != 1:
        raise ValueError(f"netlist holds {len(starts)} subcircuits {cell}, not one")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise ValueError(f"subcircuit {cell} holds another .subckt")
        if words and words[0].lower() == ".ends":
            return starts[0], index
    raise ValueError(f"subcircuit {cell} has no .ends")


def break_loop(text, net, cell=CELL):
    """Netlist text with the gates of one loop's devices moved to a new net driven from the loop's own net."""
    gates = {name.lower(): name for name in LOOPS[net]}
    lines = text.splitlines()
    first, last = _subckt_span(lines, cell)
    body = _logical_lines(lines[first + 1:last])

    # Refuse new names that the cell already uses
    broken, buffered = f"{net}_break", f"{net}_buffer"
    source, follower = f"Vloop_{net}", f"Eloop_{net}"
    used = {word.lower() for line in body for word in line.split()}
    taken = [name for name in (broken, buffered, source, follower) if name.lower() in used]
    if taken:
        raise ValueError(f"{cell} already uses {taken}")

    # Move each gate to the new net
    found = {name: 0 for name in gates}
    for index, line in enumerate(body):
        words = line.split()
        if not words or words[0].lower() not in gates:
            continue
        name = gates[words[0].lower()]
        found[words[0].lower()] += 1
        if len(words) < 6 or any("=" in word for word in words[:6]) or not _MOS.match(words[5]):
            raise ValueError(f"{cell}: {name} is not a transistor instance: {line!r}")
        if words[2].lower() != net:
            raise ValueError(f"{cell}: gate of {name} is on {words[2]}, not {net}")
        words[2] = broken
        body[index] = " ".join(words)
    missing = [gates[key] for key, count in found.items() if count == 0]
    repeated = [gates[key] for key, count in found.items() if count > 1]
    if missing:
        raise ValueError(f"{cell}: no instance {', '.join(missing)}")
    if repeated:
        raise ValueError(f"{cell}: instance {', '.join(repeated)} more than once")

    # Drive the new net from a unity copy of the loop's net, in series with the AC source
    body += [f"* {net} loop broken at the gates of {', '.join(LOOPS[net])}",
             f"{follower} {buffered} 0 {net} 0 1",
             f"{source} {broken} {buffered} dc 0 ac 1"]
    return "\n".join(lines[:first + 1] + body + lines[last:]) + "\n"


def deck(loop, header, cells):
    """Deck of the whole macro at code 3 with one loop broken: op and its records, then the loop gain."""
    sources = "Vsrc src 0 dc 0\nRsrc src rfin 50\nVgc0 pin0 0 {vdd}\nVgc1 pin1 0 {vdd}\nVgc2 pin2 0 {vdd}\n"
    body = model.op_record(f"op_c{CODE}.txt") + [
        "",
        "ac dec 50 1k 3G",
        f"let loop_gain = -v(xdut.xcore.{loop})/v(xdut.xcore.{loop}_break)",
        f"wrdata loop_{loop}.txt loop_gain"]
    return model.macro_deck(f"loop bench, {loop} loop at code {CODE}", header, cells, sources, body)


def read_loop_gain(path):
    """Frequency and complex loop gain from a wrdata file."""
    table = read_wrdata(path, complex_names=["loop_gain"])
    if "frequency" not in table or "loop_gain" not in table:
        raise ValueError(f"{path}: no frequency and loop_gain")
    if np.iscomplexobj(table["frequency"]):
        raise ValueError(f"{path}: complex frequency column")
    return table["frequency"], table["loop_gain"]


def measure(folder, loop, vdd, header, netlist):
    """Crossover and phase margin of one loop, after its operating point is checked."""
    folder = Path(folder) / loop
    folder.mkdir(exist_ok=True)

    # Write the cells with this loop broken
    cells = folder / "cells.spice"
    cells.write_text(break_loop(Path(netlist).read_text(), loop))
    print(f"{loop} loop: broken at {', '.join(LOOPS[loop])} in {cells}", flush=True)

    # Run op and AC
    print(f"{loop} loop: op and AC of the macro at code {CODE}", flush=True)
    run_deck(folder, "loop", deck(loop, header, cells), [f"op_c{CODE}.txt", opcheck.LOOP_RECORD, f"loop_{loop}.txt"])
    opcheck.require(folder / f"op_c{CODE}.txt", vdd)

    # Measure the loop gain
    freq, t = read_loop_gain(folder / f"loop_{loop}.txt")
    fc, margin = phase_margin(freq, t)
    print(f"{loop} loop: |T| {20 * math.log10(abs(t[0])):.1f} dB and {math.degrees(np.angle(t[0])):.1f} deg "
          f"at {freq[0] / 1e3:.3g} kHz, crossover {fc / 1e6:.2f} MHz, phase margin {margin:.1f} deg", flush=True)
    return fc, margin


def main():
    folder = opcheck.run_dir()
    corner, vdd, header, netlist = opcheck.command_env()
    print(f"loop bench at {corner}, vdd {vdd} V", flush=True)
    try:
        results = {loop: measure(folder, loop, vdd, header, netlist) for loop in LOOPS}
        emit_table(figures(results))
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"loop bench failed: {error}")


if __name__ == "__main__":
    main()
