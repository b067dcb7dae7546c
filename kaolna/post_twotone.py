"""Two-tone bench figures."""

import numpy as np

from kaolna import cubic, opcheck
from kaolna.report import emit
from kaolna.spectrum import two_tone_products
from kaolna.wrdata import read_wrdata

TONES = (2.12e9, 2.14e9)
WINDOW = (10e-9, 60e-9)


def main():
    folder = opcheck.run_dir()
    opcheck.require(folder / "op_c3.txt")

    # Products at each level
    amps, fund, im3 = [], [], []
    for level in (1, 2):
        wave = read_wrdata(folder / f"twotone_{level}.txt")
        products = two_tone_products(wave["time"], wave["v(rfin)"], wave["v(rfout)"], *TONES, WINDOW)
        print(f"level {level}: input {products['amp_in'] * 1e3:.3f} mV, fundamental {products['fund_out'] * 1e3:.3f} mV, "
              f"IM3 {products['im3_low'] * 1e6:.3f} and {products['im3_high'] * 1e6:.3f} uV, "
              f"phase error {products['phase_error_deg']:.1f} deg", flush=True)
        amps.append(products["amp_in"])
        fund.append(products["fund_out"])
        im3.append((products["im3_low"] + products["im3_high"]) / 2)

    # Fit and refer to available power through the circuit's own Zin
    a1, a3 = cubic.fit_a1_a3(amps, fund, im3)
    zin = read_wrdata(folder / "zin.txt", complex_names=["zin"])["zin"]
    emit("a1", a1)
    emit("a3", a3)
    emit("im3_slope", cubic.im3_slope(amps, im3))
    emit("iip3_dbm", cubic.iip3_dbm(a1, a3, np.mean(zin)))


if __name__ == "__main__":
    main()
