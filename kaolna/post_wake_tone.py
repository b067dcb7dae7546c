"""Wake-up gain bench figures."""

import math

import numpy as np

from kaolna import opcheck, tran
from kaolna.report import emit_table
from kaolna.spectrum import cycle_phasors
from kaolna.wrdata import read_wrdata

# The schedule of bench/wake_tone.sp: en rises at 0.5 us, the run ends at 2.5 us
FREQUENCY = 2.14e9
EDGE = 0.5e-6
STOP = 2.5e-6
# Gain over windows of 214 cycles (100 ns); back within 0.1 dB of the last window
WINDOW_CYCLES = 214
BAND_DB = 0.1
COLUMNS = ("time", "v(rfin)", "v(rfout)", "v(pinen)")


def window_gains(time, vin, vout, frequency, edge, stop, cycles):
    """Gain in dB over every whole window from the start of the run to stop, and each window's start."""
    period = 1.0 / frequency
    span = cycles * period
    first = max(edge - math.floor(edge / span + 1e-9) * span, 0.0)
    ends = np.arange(first + span, stop + 1e-9 * span, span)
    starts, gains = [], []
    for end in ends:
        _, cin = cycle_phasors(time, vin, frequency, end, cycles)
        _, cout = cycle_phasors(time, vout, frequency, end, cycles)
        level_in = abs(cin.mean())
        if level_in == 0.0:
            raise ValueError(f"no input tone in the window ending at {end * 1e6:.3f} us")
        starts.append(end - span)
        gains.append(20.0 * math.log10(max(abs(cout.mean()), 1e-30) / level_in))
    return np.array(starts), np.array(gains)


def recovery(time, vin, vout, frequency, edge, stop, cycles, band_db):
    """Time from the edge until the gain of each cycle stays within band_db of the last window's."""
    period = 1.0 / frequency
    count = int(math.floor((stop - edge) * frequency + 1e-9))
    starts, cin = cycle_phasors(time, vin, frequency, stop, count)
    _, cout = cycle_phasors(time, vout, frequency, stop, count)
    if np.any(np.abs(cin) == 0.0):
        raise ValueError("no input tone after the edge")
    envelope = 20.0 * np.log10(np.maximum(np.abs(cout), 1e-30) / np.abs(cin))
    settled = 20.0 * np.log10(abs(cout[-cycles:].mean()) / abs(cin[-cycles:].mean()))
    return tran.settling_time(starts, envelope, period, edge, settled, band_db, starts[-cycles])


def main():
    folder = opcheck.run_dir()
    try:
        record = read_wrdata(folder / "wake_tone.txt")
        missing = [name for name in COLUMNS if name not in record]
        if missing:
            raise ValueError(f"record lacks {missing}")
        time, vin, vout = record["time"], record["v(rfin)"], record["v(rfout)"]
        if time[-1] < STOP * (1 - 1e-9):
            raise ValueError(f"run ends at {time[-1] * 1e6:.3f} us, before {STOP * 1e6:.1f} us")
        starts, gains = window_gains(time, vin, vout, FREQUENCY, EDGE, STOP, WINDOW_CYCLES)
        back = recovery(time, vin, vout, FREQUENCY, EDGE, STOP, WINDOW_CYCLES, BAND_DB)
    except (OSError, ValueError) as error:
        raise SystemExit(f"wake-up gain check failed: {error}") from None

    # Report every window
    for start, gain in zip(starts, gains):
        print(f"window {start * 1e6:.2f} to {(start + WINDOW_CYCLES / FREQUENCY) * 1e6:.2f} us: {gain:.3f} dB",
              flush=True)
    before = gains[starts < EDGE][-1]
    print(f"gain back within {BAND_DB} dB of {gains[-1]:.3f} dB at {back * 1e6:.3f} us after the edge", flush=True)
    emit_table([
        ("gain_before_db", before),
        ("gain_after_db", gains[starts >= EDGE][0]),
        ("gain_end_db", gains[-1]),
        ("gain_back_us", back * 1e6),
    ])


if __name__ == "__main__":
    main()
