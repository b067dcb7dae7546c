"""Transient bench figures."""

import os

import numpy as np

from kaolna import opcheck, tran
from kaolna.report import emit_table
from kaolna.wrdata import read_wrdata

# The schedule of bench/tran.sp: each code held 120 ns, pin edges of 200 ps at every multiple of the hold
FREQUENCY = 2.14e9
HOLD = 120e-9
EDGE = 200e-12
SCHEDULE = (3, 2, 1, 0, 1, 2, 3)
# Gain over the last 42 cycles (19.6 ns) of each hold, after the 100 ns settling budget
WINDOW_CYCLES = 42
BAND_DB = 0.1


def main():
    folder = opcheck.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    opcheck.require(folder / "op_c3.txt", vdd)
    wave = read_wrdata(folder / "tran.txt")
    time = wave["time"]
    stop = len(SCHEDULE) * HOLD
    if time[-1] < stop * (1 - 1e-9):
        raise SystemExit(f"transient ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.0f} ns")

    # The pins hold the schedule, and the bias pin stays in compliance throughout
    tran.pin_codes(time, wave["v(pin0)"], wave["v(pin1)"], wave["v(pin2)"], vdd, HOLD, EDGE, SCHEDULE)
    margin, when = tran.compliance(time, wave["v(ibias)"], wave["v(vdd)"], vdd)
    print(f"ibias pin: least margin {margin * 1e3:.1f} mV below vdd - {opcheck.IBIAS_COMPLIANCE} V, "
          f"at {when * 1e9:.2f} ns", flush=True)
    if margin < 0.0:
        raise SystemExit(f"ibias pin above vdd - {opcheck.IBIAS_COMPLIANCE} V at {when * 1e9:.2f} ns")

    # Settled gain of each hold, settling of each change
    gains, settles = tran.hold_gains(time, wave["v(rfin)"], wave["v(rfout)"], FREQUENCY, HOLD, SCHEDULE,
                                     WINDOW_CYCLES, BAND_DB)
    step, error = tran.step_errors(SCHEDULE, gains)
    lows = tran.lowest_per_change(time, wave["v(xdut.xcore.casc)"], HOLD, len(SCHEDULE))
    headroom, headroom_at = tran.least_headroom(time, wave["m1_vds"], wave["m1_vdsat"])
    print(f"M1: least Vds - Vdsat {headroom * 1e3:.1f} mV at {headroom_at * 1e9:.2f} ns", flush=True)
    for slot, code in enumerate(SCHEDULE):
        line = f"hold {slot}, code {code}: {gains[slot]:.3f} dB"
        if slot:
            line += (f", step {step[slot - 1]:.3f} dB, settled in {settles[slot - 1] * 1e9:.2f} ns, "
                     f"casc down to {lows[slot - 1]:.3f} V")
        print(line, flush=True)

    emit_table([
        ("step_error_db", error),
        ("gain_top_db", [gain for gain, code in zip(gains, SCHEDULE) if code == 3]),
        ("settle_ns", np.array(settles) * 1e9),
        ("casc_min_v", min(lows)),
        ("m1_headroom_mv", headroom * 1e3),
    ])


if __name__ == "__main__":
    main()
