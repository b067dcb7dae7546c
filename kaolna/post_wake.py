"""Wake-up bench figures."""

import os

import numpy as np

from kaolna import opcheck
from kaolna.post_standby import window_mean
from kaolna.report import emit_table
from kaolna.wrdata import read_wrdata

# The schedule of bench/wake.sp: the edge at 0.5 us, the end at 4.5 us, settled over the last 0.3 us
EDGE = 0.5e-6
STOP = 4.5e-6
WINDOW = 0.3e-6
# Bands about the settled values that end the wake-up
M1_BAND = 0.02
FOLLOWER_BAND = 0.02
CASC_BAND = 0.01
# Most that M1 may carry before the edge
STANDBY_M1 = 5e-6
# Latest that en may cross vdd/2 after the edge starts
EN_SLACK = 1e-9
COLUMNS = ("time", "v(xdut.src)", "v(xdut.xcore.casc)", "v(ibias)", "v(vdd)", "v(pinen)", "i_follower")


def read_record(path):
    """The wake-up record, with every column that the bench writes."""
    record = read_wrdata(path)
    missing = [name for name in COLUMNS if name not in record]
    if missing:
        raise ValueError(f"{path}: record lacks {missing}")
    return record


def last_exit(time, outside):
    """Time of the last sample outside the band, or None."""
    found = np.flatnonzero(outside)
    return float(time[found[-1]]) if found.size else None


def wake_up(time, m1, follower, casc, edge=EDGE, stop=STOP, window=WINDOW):
    """Settled values, and the time from the edge to the last sample outside any band.

    M1 and the follower are judged within 2% of their settled currents, the
    cascode node within 10 mV. A sample outside its band inside the settled
    window means that the circuit never settled, and is refused.
    """
    time = np.asarray(time, dtype=float)
    signals = {"M1": np.asarray(m1, dtype=float), "follower": np.asarray(follower, dtype=float),
               "casc": np.asarray(casc, dtype=float)}
    if time.ndim != 1 or any(values.shape != time.shape for values in signals.values()):
        raise ValueError("time and every signal must be 1-D of equal length")
    if not all(np.all(np.isfinite(values)) for values in [time, *signals.values()]):
        raise ValueError("non-finite sample")
    if time.size < 2:
        raise ValueError(f"{time.size} samples, too few for a run")
    if time[0] > 0.0 or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"run spans {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, not 0 to {stop * 1e6:.1f} us")

    # Check that M1 was off before the edge
    before = time < edge
    if not before.any():
        raise ValueError("no sample before the edge")
    peak = float(np.max(np.abs(signals["M1"][before])))
    if peak > STANDBY_M1:
        raise ValueError(f"not in standby before the edge: M1 carries up to {peak * 1e6:.2f} uA, "
                         f"more than {STANDBY_M1 * 1e6:.0f} uA")

    # Settled values over the last window
    settled = {name: window_mean(time, values, stop - window, stop) for name, values in signals.items()}
    for name in ("M1", "follower"):
        if settled[name] <= 0.0:
            raise ValueError(f"{name} settles at {settled[name] * 1e3:.3f} mA, not a positive current")

    # Last exit of each signal from its band
    exits = {
        "M1": last_exit(time, np.abs(signals["M1"] / settled["M1"] - 1) > M1_BAND),
        "follower": last_exit(time, np.abs(signals["follower"] / settled["follower"] - 1) > FOLLOWER_BAND),
        "casc": last_exit(time, np.abs(signals["casc"] - settled["casc"]) > CASC_BAND),
    }
    found = {name: when for name, when in exits.items() if when is not None}
    if not found:
        raise ValueError("no sample outside the bands, so no wake-up is seen")
    latest = max(found, key=found.get)
    if found[latest] >= stop - window:
        raise ValueError(f"{latest} is still outside its band at {found[latest] * 1e6:.3f} us, "
                         f"inside the settled window")
    return {
        "wake": max(found[latest] - edge, 0.0),
        "last": latest,
        "exits": exits,
        "m1": settled["M1"],
        "follower": settled["follower"],
        "casc": settled["casc"],
    }


def settled_faults(result, vibias, vdd):
    """Reasons why the settled point is not the design's; empty when it is."""
    found = []
    if abs(result["m1"] / opcheck.I_M1 - 1) > opcheck.TOLERANCE:
        found.append(f"M1 settles at {result['m1'] * 1e3:.3f} mA, not {opcheck.I_M1 * 1e3:.1f} mA within 10%")
    if abs(result["follower"] / opcheck.I_FOLLOWER - 1) > opcheck.TOLERANCE:
        found.append(f"follower settles at {result['follower'] * 1e3:.3f} mA, "
                     f"not {opcheck.I_FOLLOWER * 1e3:.1f} mA within 10%")
    if vibias > vdd - opcheck.IBIAS_COMPLIANCE:
        found.append(f"ibias pin settles at {vibias:.3f} V, above vdd - {opcheck.IBIAS_COMPLIANCE} V")
    return found


def measure(path, r_ls, vdd):
    """Wake-up time and settled values from the record, or ValueError."""
    record = read_record(path)
    time = record["time"]
    result = wake_up(time, record["v(xdut.src)"] / r_ls, record["i_follower"], record["v(xdut.xcore.casc)"])

    # Check that en ends high, and that it rises at the edge when it starts low
    pin = record["v(pinen)"]
    result["en_start"] = float(pin[0])
    en_end = window_mean(time, pin, STOP - WINDOW, STOP)
    if abs(en_end / vdd - 1) > 0.01:
        raise ValueError(f"en pin ends at {en_end:.3f} V, not {vdd} V")
    if result["en_start"] < vdd / 2:
        crossing = float(time[np.argmax(pin > vdd / 2)])
        if not EDGE <= crossing <= EDGE + EN_SLACK:
            raise ValueError(f"en pin crosses vdd/2 at {crossing * 1e6:.4f} us, not at {EDGE * 1e6:.1f} us")
    result["vibias"] = window_mean(time, record["v(ibias)"], STOP - WINDOW, STOP)
    found = settled_faults(result, result["vibias"], vdd)
    if found:
        raise ValueError("settled point: " + "; ".join(found))
    return result


def main():
    folder = opcheck.run_dir()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = measure(folder / "wake.txt", opcheck.coil_losses()["Ls"], vdd)
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set") from None
    except (OSError, ValueError) as error:
        raise SystemExit(f"wake-up check failed: {error}") from None

    # Report the order and the exits
    rising = "bench current" if result["en_start"] > vdd / 2 else "en"
    print(f"{rising} rises at {EDGE * 1e6:.1f} us", flush=True)
    for name, when in result["exits"].items():
        text = "never outside" if when is None else f"last outside at {(when - EDGE) * 1e6:.3f} us after the edge"
        print(f"{name}: {text}", flush=True)
    print(f"settled: M1 {result['m1'] * 1e3:.3f} mA, follower {result['follower'] * 1e3:.3f} mA, "
          f"casc {result['casc']:.3f} V, ibias pin {result['vibias']:.3f} V; {result['last']} settles last",
          flush=True)
    emit_table([
        ("wake_us", result["wake"] * 1e6),
        ("m1_ma", result["m1"] * 1e3),
        ("follower_ma", result["follower"] * 1e3),
        ("casc_v", result["casc"]),
    ])


if __name__ == "__main__":
    main()
