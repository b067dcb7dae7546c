"""ESD bench figures."""

import sys

import numpy as np

from kaolna import opcheck
from kaolna.report import emit_table
from kaolna.spectrum import tone_phasors
from kaolna.wrdata import read_wrdata

TONE = 2.14e9
WINDOW = (10e-9, 60e-9)

# Levels of bench/esd.sp in available dBm, and the compression that ends the sweep
FIRST_LEVEL = -25.0
STEP = 1.0
COMPRESSION = 1.0

# The run at the interpolated level must land this close to the compression
TOLERANCE = 0.15


def gain_db(record):
    """Gain at the tone from rfin to rfout in dB, from the window's Fourier components."""
    time = record["time"]
    into = tone_phasors(time, record["v(rfin)"], [TONE], WINDOW)[0]
    out = tone_phasors(time, record["v(rfout)"], [TONE], WINDOW)[0]
    if abs(into) == 0:
        raise ValueError("no tone at rfin")
    return 20 * np.log10(abs(out) / abs(into))


def compression_level(levels, gains, compression=COMPRESSION):
    """Level where the gain first falls compression dB below that of the first level, interpolated."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.size < 2 or levels.shape != gains.shape:
        raise ValueError("compression needs two levels or more, each with its gain")
    drops = gains[0] - gains
    past = np.flatnonzero(drops > compression)
    if past.size == 0:
        raise ValueError(f"the gain drops at most {drops.max():.3f} dB up to {levels[-1]:g} dBm")
    high = past[0]
    low = high - 1
    return levels[low] + (compression - drops[low]) / (drops[high] - drops[low]) * (levels[high] - levels[low])


def peak_in_window(time, values, window=WINDOW):
    """Largest value inside the window."""
    time = np.asarray(time, dtype=float)
    inside = (time >= window[0]) & (time <= window[1])
    if not inside.any():
        raise ValueError(f"no sample between {window[0]:g} and {window[1]:g} s")
    return float(np.max(np.asarray(values, dtype=float)[inside]))


def read_levels(folder):
    """Level and gain of every sweep record, in the order the bench ran them."""
    levels, gains = [], []
    count = 0
    while (folder / f"esd_level_{count}.txt").is_file():
        level = FIRST_LEVEL + count * STEP
        gain = gain_db(read_wrdata(folder / f"esd_level_{count}.txt"))
        print(f"level {level:g} dBm: gain {gain:.3f} dB", flush=True)
        levels.append(level)
        gains.append(gain)
        count += 1
    return levels, gains


def figures(folder):
    """Peak current of the out-to-vdd diode, the compression level and the peak of out above vdd."""
    levels, gains = read_levels(folder)
    p1db = compression_level(levels, gains)

    # Check the bench's own level against the sweep
    if not (folder / "p1db.txt").is_file() or not (folder / "esd_p1db.txt").is_file():
        raise ValueError("the bench wrote no run at the compression level")
    ran = float(np.ravel(read_wrdata(folder / "p1db.txt")["p1db_dbm"])[0])
    if abs(ran - p1db) > 0.05:
        raise ValueError(f"the bench ran at {ran:.3f} dBm, the sweep gives {p1db:.3f} dBm")

    # Check the compression of that run, then read the diode
    record = read_wrdata(folder / "esd_p1db.txt")
    drop = gains[0] - gain_db(record)
    print(f"1 dB compression at {p1db:.2f} dBm, where the gain drops {drop:.3f} dB", flush=True)
    if abs(drop - COMPRESSION) > TOLERANCE:
        raise ValueError(f"the run at {p1db:.2f} dBm compresses {drop:.3f} dB, not {COMPRESSION:g} dB")
    current = peak_in_window(record["time"], record["i_esd"])
    above = peak_in_window(record["time"], record["v_above"])
    print(f"out peaks {above:.3f} V above vdd, the diode from out to vdd conducts {current * 1e6:.3f} uA", flush=True)
    if "i_total" in record:
        total = peak_in_window(record["time"], np.abs(record["i_total"]))
        print(f"its current with the charge of its junction capacitance peaks at {total * 1e6:.1f} uA", flush=True)
    return current, p1db, above


def main():
    folder = opcheck.run_dir()
    opcheck.require(folder / "op.txt")
    try:
        current, p1db, above = figures(folder)
    except ValueError as error:
        sys.exit(f"ESD bench failed: {error}")
    emit_table([("esd_out_peak_ua", current * 1e6), ("p1db_dbm", p1db), ("out_above_vdd_v", above)])


if __name__ == "__main__":
    main()
