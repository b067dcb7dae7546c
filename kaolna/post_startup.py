"""Start-up bench figure."""

import os

import numpy as np

from kaolna import opcheck
from kaolna.report import emit
from kaolna.wrdata import read_wrdata

# The ramp of bench/startup.sp, and the time of the measure 2 us after its end
RAMP = 1e-6
MEASURE = RAMP + 2e-6
# Every node below 1 mV at the first sample, which uic stores after the first step of at most 1 ns,
# and the pads within 1% of vdd at the measure
FIRST = 1e-9
ZERO = 1e-3
REACHED = 0.01
NODES = ["v(vdd)", "v(vdd_dump)", "v(pin2)", "v(xdut.src)", "v(xdut.xcore.casc)", "v(xdut.xcore.vq)", "v(xdut.xcore.vg)", "v(ibias)"]


def value_at(time, values, when):
    """Value at one time, from the samples that bracket it."""
    slack = 1e-9 * when
    if not time[0] - slack <= when <= time[-1] + slack:
        raise ValueError(f"{when * 1e9:.0f} ns is outside the run, {time[0] * 1e9:.0f} to {time[-1] * 1e9:.0f} ns")
    return float(np.interp(when, time, values))


def startup_current(wave, vdd, r_ls):
    """M1's current at the measure, after checking that the run is a start from zero."""
    missing = [name for name in ["time", *NODES] if name not in wave]
    if missing:
        raise ValueError(f"start-up record lacks {missing}")
    time = wave["time"]

    # The run starts from zero and every supply reaches vdd
    if not 0.0 <= time[0] <= FIRST:
        raise ValueError(f"first sample at {time[0]:g} s, not within {FIRST:g} s of zero")
    start = {name: float(wave[name][0]) for name in NODES}
    if any(abs(value) > ZERO for value in start.values()):
        raise ValueError(f"transient does not start from zero: {start}")
    end = {name: value_at(time, wave[name], MEASURE) for name in NODES}
    for name in ("v(vdd)", "v(vdd_dump)", "v(pin2)"):
        if abs(end[name] / vdd - 1) > REACHED:
            raise ValueError(f"{name} is {end[name]:.3f} V at {MEASURE * 1e6:.0f} us, not {vdd} V")

    # M1's own source current, as in the operating-point check
    i_m1 = end["v(xdut.src)"] / r_ls
    print(f"at {MEASURE * 1e6:.0f} us: M1 {i_m1 * 1e3:.3f} mA, casc {end['v(xdut.xcore.casc)']:.3f} V, "
          f"vq {end['v(xdut.xcore.vq)']:.3f} V, vg {end['v(xdut.xcore.vg)']:.3f} V, ibias pin {end['v(ibias)']:.3f} V; "
          f"ibias pin peaks at {wave['v(ibias)'].max():.3f} V", flush=True)

    # The ideal bench current could force the bias where a real source cannot
    if end["v(ibias)"] > vdd - opcheck.IBIAS_COMPLIANCE:
        raise ValueError(f"ibias pin {end['v(ibias)']:.3f} V is above vdd - {opcheck.IBIAS_COMPLIANCE} V "
                         f"at {MEASURE * 1e6:.0f} us")
    return i_m1


def main():
    folder = opcheck.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    opcheck.require(folder / "op_c3.txt", vdd)
    wave = read_wrdata(folder / "startup.txt")
    try:
        i_m1 = startup_current(wave, vdd, opcheck.coil_losses()["Ls"])
    except ValueError as error:
        raise SystemExit(f"start-up check failed: {error}") from None
    emit("i_m1_ma", i_m1 * 1e3)


if __name__ == "__main__":
    main()
