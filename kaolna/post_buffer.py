"""Output buffer bench figures."""

import math

import numpy as np

from kaolna import core, opcheck
from kaolna.report import emit_many
from kaolna.wrdata import read_wrdata

OP_NAMES = ("v(vdd)", "v(out)", "v(vbn)", "v(rfout)", "i_follower")
# Least rfout level, which the follower's width holds at ss_cold
RFOUT_MIN = 0.4


def op_faults(point):
    """Reasons why the follower is off its design point; empty when it is."""
    current, level = point["i_follower"], point["v(rfout)"]
    if not (math.isfinite(current) and math.isfinite(level)):
        return [f"non-finite operating point: follower {current} A, rfout {level} V"]
    found = []
    if abs(current / opcheck.I_FOLLOWER - 1) > opcheck.TOLERANCE:
        found.append(f"follower carries {current * 1e3:.3f} mA, "
                     f"not {opcheck.I_FOLLOWER * 1e3:.1f} mA within {opcheck.TOLERANCE:.0%}")
    if level < RFOUT_MIN:
        found.append(f"rfout {level:.3f} V is below {RFOUT_MIN} V")
    return found


def loss_db(rfout, out):
    """Loss from out to rfout, -20 log10 |v(rfout) / v(out)|, at each frequency."""
    rfout = np.atleast_1d(np.asarray(rfout, dtype=complex))
    out = np.atleast_1d(np.asarray(out, dtype=complex))
    if rfout.size == 0 or rfout.shape != out.shape:
        raise ValueError(f"rfout and out must be non-empty and of one length, hold {rfout.size} and {out.size}")
    if not (np.all(np.isfinite(rfout)) and np.all(np.isfinite(out))):
        raise ValueError("non-finite rfout or out")
    if np.any(rfout == 0) or np.any(out == 0):
        raise ValueError("rfout or out of zero")
    return -20.0 * np.log10(np.abs(rfout / out))


def measure(folder):
    """Operating point and the loss at each band frequency, from one run's records."""
    point = core.read_point(folder / "op.txt", OP_NAMES)
    table = read_wrdata(folder / "gain.txt", complex_names=["v(rfout)", "v(out)"])
    core.check_band(table["frequency"])
    return point, loss_db(table["v(rfout)"], table["v(out)"])


def main():
    folder = opcheck.run_dir()
    try:
        point, loss = measure(folder)
    except (OSError, ValueError) as error:
        raise SystemExit(f"buffer check failed: {error}") from None

    # Check the follower's operating point
    print(f"op: follower {point['i_follower'] * 1e3:.4f} mA, vbn {point['v(vbn)']:.4f} V, "
          f"rfout {point['v(rfout)']:.4f} V, out {point['v(out)']:.3f} V", flush=True)
    found = op_faults(point)
    if found:
        raise SystemExit("operating point check failed: " + "; ".join(found))

    # Report the loss across the band
    print("loss (dB): " + ", ".join(f"{value:.3f}" for value in loss), flush=True)
    emit_many("loss_db", loss)


if __name__ == "__main__":
    main()
