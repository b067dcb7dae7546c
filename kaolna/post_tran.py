"""Transient bench figures."""

import numpy as np

from kaolna import opcheck, steps
from kaolna.report import emit
from kaolna.spectrum import tone_phasors
from kaolna.wrdata import read_wrdata

FREQUENCY = 2.14e9
# Each code holds for 45 ns; the window opens 20 ns after a pin edge and spans 50 cycles.
SEGMENT = 45e-9
SETTLE = 20e-9
CYCLES = 50
ORDER = (3, 2, 1, 0)


def main():
    folder = opcheck.run_dir()
    opcheck.require(folder / "op_c3.txt")
    wave = read_wrdata(folder / "tran.txt")
    time = wave["time"]

    # Gain of each code from its own window
    gain = {}
    for slot, code in enumerate(ORDER):
        start = slot * SEGMENT + SETTLE
        window = (start, start + CYCLES / FREQUENCY)
        vin = tone_phasors(time, wave["v(rfin)"], [FREQUENCY], window=window)[0]
        vout = tone_phasors(time, wave["v(rfout)"], [FREQUENCY], window=window)[0]
        gain[code] = np.array([20 * np.log10(abs(vout / vin))])
        print(f"code {code}: {gain[code][0]:.3f} dB", flush=True)

    emit("gain_top_db", gain[3][0])
    emit("step_error_db", steps.worst_step_error_db(steps.steps_db(gain)))


if __name__ == "__main__":
    main()
