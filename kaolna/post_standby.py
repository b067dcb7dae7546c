"""Standby bench figures."""

import os

import numpy as np

from kaolna import opcheck, tran
from kaolna.report import emit_table
from kaolna.wrdata import read_wrdata

# The runs of bench/standby.sp: 2 us from the op each, the second with the bench current on
BENCH_CURRENT = 100e-6
STOP = 2e-6
WINDOW = 0.5e-6
# The last window may differ from the one before it by 1% of its mean or 1 nA, whichever is larger
DRIFT = 0.01
DRIFT_FLOOR = 1e-9
COLUMNS = ("time", "v(vdd)", "v(ibias)", "v(rfout)", "i(vsup)", "i(vdump)")
RUNS = (("standby_off.txt", 0.0), ("standby_on.txt", BENCH_CURRENT))


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time is not monotonic")
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    slack = 1e-9 * stop
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us is outside the run, "
                         f"{time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")

    # Integrate the samples inside, with both ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def read_record(path):
    """One run's record, with every column that the bench writes."""
    record = read_wrdata(path)
    missing = [name for name in COLUMNS if name not in record]
    if missing:
        raise ValueError(f"{path}: record lacks {missing}")
    return record


def standby_current(record, bench_current, vdd, stop=STOP, window=WINDOW):
    """Supply current beyond the bench current, and V(ibias) and V(rfout), averaged over the last window."""
    time = record["time"]
    drawn = -(record["i(vsup)"] + record["i(vdump)"]) - bench_current

    # Check that the current has stopped moving
    last = window_mean(time, drawn, stop - window, stop)
    before = window_mean(time, drawn, stop - 2 * window, stop - window)
    if abs(last - before) > max(DRIFT * abs(last), DRIFT_FLOOR):
        raise ValueError(f"standby current moves from {before * 1e6:.4f} to {last * 1e6:.4f} uA "
                         f"between the last two windows")

    # Check the bias pin's compliance
    result = {
        "standby": last,
        "vibias": window_mean(time, record["v(ibias)"], stop - window, stop),
        "vrfout": window_mean(time, record["v(rfout)"], stop - window, stop),
    }
    if bench_current > 0.0:
        margin, when = tran.compliance(time, record["v(ibias)"], record["v(vdd)"], vdd)
        if margin < 0.0:
            raise ValueError(f"ibias pin is {-margin * 1e3:.1f} mV above vdd - {opcheck.IBIAS_COMPLIANCE} V "
                             f"at {when * 1e6:.3f} us")
    return result


def measure(folder, vdd):
    """Both runs, bench current off and on, in the order the deck writes them."""
    return [standby_current(read_record(folder / name), current, vdd) for name, current in RUNS]


def main():
    folder = opcheck.run_dir()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        off, on = measure(folder, vdd)
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set") from None
    except (OSError, ValueError) as error:
        raise SystemExit(f"standby check failed: {error}") from None

    # Report both runs
    print(f"bench current off: supply {off['standby'] * 1e6:.4f} uA, rfout {off['vrfout'] * 1e3:.3f} mV, "
          f"ibias pin {off['vibias'] * 1e3:.3f} mV", flush=True)
    print(f"bench current on: supply less {BENCH_CURRENT * 1e6:.0f} uA {on['standby'] * 1e6:.4f} uA, "
          f"rfout {on['vrfout'] * 1e3:.3f} mV, ibias pin {on['vibias']:.3f} V", flush=True)
    emit_table([
        ("standby_ua", [off["standby"] * 1e6, on["standby"] * 1e6]),
        ("ibias_v", on["vibias"]),
        ("rfout_v", [off["vrfout"], on["vrfout"]]),
    ])


if __name__ == "__main__":
    main()
