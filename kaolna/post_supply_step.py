"""Supply step bench figures."""

import numpy as np

from kaolna import opcheck
from kaolna.post_standby import window_mean
from kaolna.report import emit_table
from kaolna.wrdata import read_wrdata

# The step of bench/supply_step.sp, the window before it and the settled window at the end
STEP = 200e-9
BEFORE = (150e-9, 199e-9)
AFTER = (1.8e-6, 2.0e-6)
SETTLED = 0.01


def response(time, values):
    """Net change, largest excursion from the final value, overshoot beyond it as a fraction of the
    change, and the number of times the response crosses its final value after the step."""
    initial = window_mean(time, values, *BEFORE)
    final = window_mean(time, values, *AFTER)
    change = final - initial
    if change == 0:
        raise ValueError("no net change, so no overshoot can be given")
    after = values[time >= STEP] - final
    beyond = max(0.0, float((after * np.sign(change)).max()))
    sides = np.sign(after[np.abs(after) > SETTLED * abs(change)])
    crossings = int(np.count_nonzero(sides[1:] != sides[:-1]))
    return change, float(np.abs(after).max()), beyond / abs(change), crossings


def settling(time, values, tolerance=SETTLED):
    """Time after the step until the last sample outside the tolerance of the final value."""
    final = window_mean(time, values, *AFTER)
    outside = np.flatnonzero((time >= STEP) & (np.abs(values / final - 1) > tolerance))
    return float(time[outside[-1]] - STEP) if outside.size else 0.0


def main():
    folder = opcheck.run_dir()
    opcheck.require(folder / "op_c3.txt")
    wave = read_wrdata(folder / "step.txt")
    missing = [name for name in ("time", "v(xdut.xcore.vg)", "v(xdut.xcore.vbn)", "v(xdut.src)", "i_follower") if name not in wave]
    if missing:
        raise SystemExit(f"step record lacks {missing}")
    time = wave["time"]
    if time[-1] < AFTER[1] * (1 - 1e-6):
        raise SystemExit(f"run ends at {time[-1] * 1e6:.2f} us, before the settled window")

    # Overshoot of each bias line and settling of the two currents
    r_ls = opcheck.coil_losses()["Ls"]
    i_m1 = wave["v(xdut.src)"] / r_ls
    rows = []
    for name, node in (("vg", "v(xdut.xcore.vg)"), ("vbn", "v(xdut.xcore.vbn)")):
        change, peak, over, crossings = response(time, wave[node])
        rows += [(f"{name}_step_mv", change * 1e3), (f"{name}_peak_mv", peak * 1e3),
                 (f"{name}_overshoot_pct", over * 100), (f"{name}_crossings", crossings)]
    m1_initial = window_mean(time, i_m1, *BEFORE)
    print(f"M1 {m1_initial * 1e3:.3f} to {window_mean(time, i_m1, *AFTER) * 1e3:.3f} mA", flush=True)
    rows += [("m1_peak_pct", float(np.abs(i_m1[time >= STEP] / m1_initial - 1).max()) * 100),
             ("m1_settle_ns", settling(time, i_m1) * 1e9),
             ("follower_settle_ns", settling(time, wave["i_follower"]) * 1e9)]
    emit_table(rows)


if __name__ == "__main__":
    main()
