"""Two-tone bench figures."""

import numpy as np

from kaolna import behaviour, cubic, opcheck, steps
from kaolna.report import emit_table
from kaolna.spectrum import two_tone_products
from kaolna.wrdata import read_wrdata

TONES = (2.14e9, 2.16e9)
WINDOW = (10e-9, 60e-9)

# Levels of bench/twotone.sp in available dBm per tone, inside each code's cubic region
LEVELS = {3: (-40.0, -35.0), 2: (-35.0, -30.0), 1: (-35.0, -30.0), 0: (-35.0, -30.0)}


def code_figures(folder, code):
    """a1, a3, IM3 slope and IIP3 of one code, after its slope check."""
    amps, fund, im3 = [], [], []
    for index, level in enumerate(LEVELS[code], start=1):
        wave = read_wrdata(folder / f"twotone_c{code}_{index}.txt")
        products = two_tone_products(wave["time"], wave["v(rfin)"], wave["v(rfout)"], *TONES, WINDOW)
        print(f"code {code} at {level:g} dBm: input {products['amp_in'] * 1e3:.3f} mV, fundamental "
              f"{products['fund_out'] * 1e3:.3f} mV, IM3 {products['im3_low'] * 1e6:.3f} and "
              f"{products['im3_high'] * 1e6:.3f} uV, phase error {products['phase_error_deg']:.1f} deg", flush=True)
        amps.append(products["amp_in"])
        fund.append(products["fund_out"])
        im3.append((products["im3_low"] + products["im3_high"]) / 2)

    # Refuse levels outside the cubic region, then refer to available power through the circuit's own Zin
    fund, im3 = cubic.refer_to_fundamental(fund, im3)
    slope = cubic.im3_slope(amps, im3)
    behaviour.check_slope(slope, code)
    a1, a3 = cubic.fit_a1_a3(amps, fund, im3)
    zin = read_wrdata(folder / f"zin_c{code}.txt", complex_names=["zin"])["zin"]
    return a1, a3, slope, cubic.iip3_dbm(a1, a3, np.mean(zin))


def main():
    folder = opcheck.run_dir()
    rows = []
    try:
        for code in sorted(steps.CODES, reverse=True):
            opcheck.require(folder / f"op_c{code}.txt")
            a1, a3, slope, iip3 = code_figures(folder, code)
            rows += [(f"a1_c{code}", a1), (f"a3_c{code}", a3), (f"im3_slope_c{code}", slope),
                     (f"iip3_c{code}_dbm", iip3)]
    except ValueError as error:
        raise SystemExit(f"two-tone bench failed: {error}") from None
    emit_table(rows)


if __name__ == "__main__":
    main()
