"""Transmit-band bench."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from kaolna import cubic, model, opcheck
from kaolna.behaviour import check_slope
from kaolna.report import emit
from kaolna.spectrum import tone_amplitudes
from kaolna.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SOURCE_OHMS = 50.0

# Band-I transmitter, a second tone whose IM3 with it (2 x 1950 - 1760) falls at the receive frequency
TX = 1.95e9
OTHER = 1.76e9
RX = 2.14e9

# Every tone and product sits on a 10 MHz grid, so 100 ns is coherent. The first 20 ns let the
# tank and the bias lines settle: under a -15 dBm blocker the 2140 MHz output read from 10 ns
# is 0.004 dB off its settled value, and windows from 60 ns on agree within 0.001 dB.
WINDOW = (20e-9, 120e-9)
TRAN = f"tran 5p {WINDOW[1] * 1e9:g}n 0 10p"

# Two-tone level pairs in available dBm per tone, tried in this order until IM3 is cubic
PAIRS = ((-35.0, -30.0), (-40.0, -35.0), (-30.0, -25.0), (-45.0, -40.0))

# Small signal under the blocker, and the blocker search: 3 dB steps up from the start until
# the signal loses 1 dB, then 1 dB steps inside the last 3 dB
SIGNAL_DBM = -50.0
COMPRESSION_DB = 1.0
BLOCKER_START = -30.0
BLOCKER_COARSE = 3.0
BLOCKER_FINE = 1.0
BLOCKER_RANGE = (-45.0, 6.0)

RESULT = "txband.json"


def emf(pavail_dbm, rs=SOURCE_OHMS):
    """Peak source EMF that makes pavail_dbm available into a matched load."""
    if not math.isfinite(pavail_dbm):
        raise ValueError(f"non-finite level {pavail_dbm}")
    return math.sqrt(8.0 * rs * 1e-3 * 10.0 ** (pavail_dbm / 10.0))


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _wave(wave, names):
    missing = [name for name in ("time", *names) if name not in wave]
    if missing:
        raise ValueError(f"waveform lacks {missing}")
    return wave["time"]


def two_tone_point(wave, window=WINDOW):
    """Tones at rfin and the 2140 MHz IM3 product at rfout of one out-of-band two-tone run."""
    t = _wave(wave, ("v(rfin)", "v(rfout)"))
    tx_in, other_in = tone_amplitudes(t, wave["v(rfin)"], [TX, OTHER], window, present=[TX, OTHER])
    im3_out, = tone_amplitudes(t, wave["v(rfout)"], [2.0 * TX - OTHER], window, present=[TX, OTHER])
    return {"tx_in": float(tx_in), "other_in": float(other_in), "im3_out": float(im3_out)}


def oob_iip3(pavail_dbm, tx_in, other_in, im3_out, gain):
    """Out-of-band IIP3 in available dBm per tone, from one level.

    The IM3 product at rfout is referred to rfin through the small-signal gain at its own
    frequency and set against the tones at rfin, taken as (A1950^2 A1760)^(1/3) because the
    product grows with that combination. IIP3 is the available power at which the two
    would meet on lines of slope 3 and 1.
    """
    tone = (_positive("1950 MHz tone", tx_in) ** 2 * _positive("1760 MHz tone", other_in)) ** (1.0 / 3.0)
    referred = _positive("IM3 product", im3_out) / _positive("gain", abs(gain))
    if not math.isfinite(pavail_dbm):
        raise ValueError(f"non-finite level {pavail_dbm}")
    return float(pavail_dbm + 10.0 * math.log10(tone / referred))


def level_slope(levels, im3_out):
    """IM3 slope in dB per dB of available power between two or more levels."""
    levels = [float(level) for level in levels]
    return cubic.im3_slope([emf(level) for level in levels], np.abs(np.asarray(im3_out, dtype=float)))


def cubic_pair(points, pairs=PAIRS):
    """The first pair of levels in pairs whose IM3 is cubic, and every pair tried.

    points maps each level run to its two_tone_point. Returns (pair, slope, tried), with
    pair None when no pair that points covers is cubic.
    """
    tried = []
    for pair in pairs:
        if not all(level in points for level in pair):
            continue
        slope = level_slope(pair, [points[level]["im3_out"] for level in pair])
        try:
            check_slope(slope, f"levels {pair[0]:g} and {pair[1]:g} dBm")
        except ValueError as error:
            tried.append({"levels": list(pair), "slope": slope, "cubic": False, "reason": str(error)})
            continue
        tried.append({"levels": list(pair), "slope": slope, "cubic": True})
        return pair, slope, tried
    return None, None, tried


def signal_amplitude(wave, window=WINDOW):
    """The 2140 MHz signal at rfout, read from a window that is coherent with the blocker too."""
    t = _wave(wave, ("v(rfout)",))
    amplitude, = tone_amplitudes(t, wave["v(rfout)"], [RX], window, present=[TX, RX])
    return float(amplitude)


def gain_change_db(amplitude, reference):
    """Change of the small-signal gain against the run without a blocker, in dB."""
    return float(20.0 * math.log10(_positive("signal", amplitude) / _positive("reference", reference)))


def _curve(levels, changes):
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    changes = np.atleast_1d(np.asarray(changes, dtype=float))
    if levels.ndim != 1 or levels.shape != changes.shape:
        raise ValueError("level and gain counts differ")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(changes))):
        raise ValueError("non-finite level or gain")
    order = np.argsort(levels)
    levels, changes = levels[order], changes[order]
    if np.any(np.diff(levels) <= 0.0):
        raise ValueError("repeated blocker level")
    return levels, changes


def crossing(levels, changes, drop=COMPRESSION_DB):
    """Index of the first level below which the gain is still within drop dB and at which it is not.

    Returns None when every level is within drop; refuses a curve compressed at its lowest level.
    """
    levels, changes = _curve(levels, changes)
    if changes[0] <= -drop:
        raise ValueError(f"gain already {changes[0]:.2f} dB down at the lowest blocker level {levels[0]:g} dBm")
    below = np.nonzero(changes <= -drop)[0]
    return None if below.size == 0 else int(below[0])


def compression_level(levels, changes, drop=COMPRESSION_DB):
    """Blocker level in dBm that takes drop dB off the small signal, interpolated linearly in dB."""
    levels, changes = _curve(levels, changes)
    if levels.size < 2:
        raise ValueError("at least two blocker levels are needed")
    index = crossing(levels, changes, drop)
    if index is None:
        raise ValueError(f"gain within {drop:g} dB up to {levels[-1]:g} dBm, the highest blocker level")
    low, high = levels[index - 1], levels[index]
    fraction = (changes[index - 1] + drop) / (changes[index - 1] - changes[index])
    return float(low + fraction * (high - low))


def next_blocker_level(points, start=BLOCKER_START, coarse=BLOCKER_COARSE, fine=BLOCKER_FINE,
                       limits=BLOCKER_RANGE, drop=COMPRESSION_DB):
    """Next blocker level to run given points {level: change_db}, or None once fine steps bracket drop."""
    if not points:
        return float(start)
    levels, changes = _curve(list(points), list(points.values()))
    if changes[0] <= -drop:
        level = levels[0] - coarse
        if level < limits[0]:
            raise ValueError(f"gain {changes[0]:.2f} dB down at {levels[0]:g} dBm, and the search stops "
                             f"at {limits[0]:g} dBm")
        return float(level)
    index = crossing(levels, changes, drop)
    if index is None:
        level = levels[-1] + coarse
        if level > limits[1]:
            raise ValueError(f"gain within {drop:g} dB up to {levels[-1]:g} dBm, and the search stops "
                             f"at {limits[1]:g} dBm")
        return float(level)
    if levels[index] - levels[index - 1] <= fine * (1.0 + 1e-9):
        return None
    return float(levels[index - 1] + fine)


def _deck(header, netlist, body):
    sources = f"""\
* transmitter, second tone and receive signal in series with the 50 ohm source, each in peak volts EMF
.param amp_tx=0 amp_other=0 amp_rx=0
Vtx src mid1 dc 0 ac 1 sin(0 {{amp_tx}} {TX:g})
Vother mid1 mid2 dc 0 sin(0 {{amp_other}} {OTHER:g})
Vrx mid2 0 dc 0 sin(0 {{amp_rx}} {RX:g})
Rsrc src rfin 50

* code 3: every gain pin high
Vgc0 pin0 0 {{vdd}}
Vgc1 pin1 0 {{vdd}}
Vgc2 pin2 0 {{vdd}}
"""
    return model.macro_deck("transmit-band bench", header, netlist, sources, body)


def _op_body():
    return model.op_record("op_c3.txt") + [
        f"ac lin 3 {OTHER:g} {RX:g}",
        "let gain = v(rfout)/v(rfin)",
        "let zin = v(rfin)/((v(src)-v(rfin))/50)",
        "wrdata ac.txt gain zin"]


def _tran_body(name, tx_dbm=None, other_dbm=None, rx_dbm=None):
    amplitudes = [0.0 if level is None else emf(level) for level in (tx_dbm, other_dbm, rx_dbm)]
    return [f"alterparam amp_tx={amplitudes[0]:.9g}", f"alterparam amp_other={amplitudes[1]:.9g}",
            f"alterparam amp_rx={amplitudes[2]:.9g}", "reset", TRAN, f"wrdata {name} v(rfin) v(rfout)"]


def level_name(kind, level):
    return f"{kind}_{level:+.1f}.txt".replace("+", "p").replace("-", "m")


class Bench:
    """ngspice runs of one corner in the run folder, each deck checked for errors and outputs."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.count = 0

    def run(self, body, outputs):
        self.count += 1
        model.run_deck(self.folder, f"txband_{self.count}", _deck(self.header, self.netlist, body), outputs)

    def wave(self, name):
        return read_wrdata(self.folder / name)


def small_signal(folder):
    """Gain from rfin to rfout and Zin at 1760, 1950 and 2140 MHz, keyed by MHz."""
    ac = read_wrdata(Path(folder) / "ac.txt", complex_names=["gain", "zin"])
    found = {}
    for frequency in (OTHER, TX, RX):
        index = int(np.argmin(np.abs(ac["frequency"] - frequency)))
        if abs(ac["frequency"][index] / frequency - 1.0) > 1e-6:
            raise ValueError(f"AC holds no point at {frequency / 1e6:g} MHz")
        found[f"{frequency / 1e6:g}"] = {"gain": complex(ac["gain"][index]), "zin": complex(ac["zin"][index])}
    return found


def measure_two_tone(bench, gain_rx, record):
    """Run level pairs until one is cubic, then the IIP3 from its lower level."""
    points = {}
    record["points"] = []
    for pair in PAIRS:
        new = [level for level in pair if level not in points]
        if new:
            print(f"two tones at {', '.join(f'{level:g}' for level in new)} dBm", flush=True)
            body = []
            for level in new:
                body += _tran_body(level_name("twotone", level), tx_dbm=level, other_dbm=level)
            bench.run(body, [level_name("twotone", level) for level in new])
            for level in new:
                point = two_tone_point(bench.wave(level_name("twotone", level)))
                point["iip3_dbm"] = oob_iip3(level, point["tx_in"], point["other_in"], point["im3_out"], gain_rx)
                points[level] = point
                record["points"].append(dict(level_dbm=level, **point))
                print(f"{level:g} dBm: 1950 MHz {point['tx_in'] * 1e3:.3f} mV and 1760 MHz "
                      f"{point['other_in'] * 1e3:.3f} mV at rfin, IM3 {point['im3_out'] * 1e6:.3f} uV at rfout, "
                      f"IIP3 {point['iip3_dbm']:.2f} dBm", flush=True)
        chosen, slope, tried = cubic_pair(points, PAIRS[:PAIRS.index(pair) + 1])
        record["tried"] = tried
        print(f"levels {pair[0]:g} and {pair[1]:g} dBm: IM3 slope {tried[-1]['slope']:.3f}", flush=True)
        if chosen is not None:
            lower = min(chosen)
            record.update(levels_dbm=list(chosen), slope=slope, iip3_dbm=points[lower]["iip3_dbm"],
                          from_level_dbm=lower)
            return
    raise ValueError("no level pair gives an IM3 slope within 3 +/- 0.2: "
                     + ", ".join(f"{row['levels'][0]:g}/{row['levels'][1]:g} dBm {row['slope']:.3f}"
                                 for row in record["tried"]))


def measure_blocker(bench, record):
    """Step the blocker until the small signal has lost 1 dB, then interpolate."""
    print(f"reference: {SIGNAL_DBM:g} dBm at {RX / 1e6:g} MHz without a blocker", flush=True)
    bench.run(_tran_body("reference.txt", rx_dbm=SIGNAL_DBM), ["reference.txt"])
    reference = signal_amplitude(bench.wave("reference.txt"))
    record.update(signal_dbm=SIGNAL_DBM, reference_out=reference, points=[])
    print(f"reference: {reference * 1e3:.4f} mV at rfout", flush=True)

    points = {}
    while True:
        level = next_blocker_level(points)
        if level is None:
            break
        name = level_name("blocker", level)
        bench.run(_tran_body(name, tx_dbm=level, rx_dbm=SIGNAL_DBM), [name])
        amplitude = signal_amplitude(bench.wave(name))
        points[level] = gain_change_db(amplitude, reference)
        record["points"].append({"level_dbm": level, "signal_out": amplitude, "change_db": points[level]})
        print(f"blocker {level:g} dBm: signal {amplitude * 1e3:.4f} mV at rfout, {points[level]:+.3f} dB", flush=True)
    record["p1db_dbm"] = compression_level(list(points), list(points.values()))
    print(f"blocker 1 dB compression at {record['p1db_dbm']:.2f} dBm", flush=True)


def main():
    folder = opcheck.run_dir()
    corner, vdd, header, netlist = opcheck.command_env()
    result = {"corner": corner, "vdd": vdd, "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
              "window_s": list(WINDOW), "tran": TRAN, "errors": []}
    bench = Bench(folder, header, netlist)

    def fail(part, error):
        result["errors"].append(f"{part}: {error}")
        print(f"{part} failed: {error}", flush=True)

    # Bias and small-signal gain first; no figure without a good operating point
    try:
        bench.run(_op_body(), ["op_c3.txt", opcheck.LOOP_RECORD, "ac.txt"])
        try:
            bias = opcheck.require(folder / "op_c3.txt", vdd)
        except SystemExit as stop:
            raise ValueError(str(stop.code)) from None
        result["bias"] = {key: bias[key] for key in ("i_m1", "i_follower", "i_supply", "vrfout")}
        ac = small_signal(folder)
        result["small_signal"] = {label: {"gain_db": 20.0 * math.log10(abs(row["gain"])),
                                          "zin": [row["zin"].real, row["zin"].imag]} for label, row in ac.items()}
        gain_rx = abs(ac[f"{RX / 1e6:g}"]["gain"])
        print("gain from rfin to rfout: " + ", ".join(f"{row['gain_db']:.2f} dB at {label} MHz"
                                                      for label, row in result["small_signal"].items()), flush=True)
    except (RuntimeError, ValueError, OSError) as error:
        fail("operating point", error)
        gain_rx = None

    # Out-of-band two tones, then the blocker
    if gain_rx is not None:
        for part, measure in (("two-tone", lambda record: measure_two_tone(bench, gain_rx, record)),
                              ("blocker", lambda record: measure_blocker(bench, record))):
            record = result.setdefault(part, {})
            try:
                measure(record)
            except (RuntimeError, ValueError, OSError) as error:
                fail(part, error)

    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    if result["errors"]:
        sys.exit("transmit-band bench failed: " + "; ".join(result["errors"]))
    emit("gain_rx_db", result["small_signal"][f"{RX / 1e6:g}"]["gain_db"])
    emit("oob_im3_slope", result["two-tone"]["slope"])
    emit("oob_iip3_dbm", result["two-tone"]["iip3_dbm"])
    emit("blocker_p1db_dbm", result["blocker"]["p1db_dbm"])


if __name__ == "__main__":
    main()
