"""S-parameter bench figures."""

import numpy as np

from kaolna import opcheck, sparams, steps
from kaolna.report import emit, emit_many
from kaolna.wrdata import read_wrdata


def main():
    folder = opcheck.run_dir()

    # Check the bias in every code, port 2 in place
    follower = []
    for code in steps.CODES:
        follower.append(opcheck.require(folder / f"op_c{code}.txt")["i_follower"])

    # Refuse a circuit whose casc shows negative resistance in any code
    for code in steps.CODES:
        table = read_wrdata(folder / f"casc_c{code}.txt")
        try:
            ohm, frequency = sparams.least_resistance(table["frequency"], table["z_casc_re"], "casc")
        except ValueError as error:
            raise SystemExit(f"code {code}: {error}") from None
        print(f"code {code}: casc real part down to {ohm:.2f} ohm at {frequency / 1e9:.2f} GHz", flush=True)

    # Match in every code, mixer load alone
    s11 = {}
    for code in steps.CODES:
        table = read_wrdata(folder / f"s11_c{code}.txt", complex_names=["s_1_1"])
        s11[code] = 20 * np.log10(np.abs(table["s_1_1"]))
    emit_many("s11_db", np.concatenate([s11[code] for code in steps.CODES]))
    emit_many("s11_spread_db", sparams.s11_spread_db(s11))

    # Stability over both ports, least over the codes
    least = []
    for code in steps.CODES:
        mu, frequency = sparams.mu_min(sparams.load_touchstone(folder / f"sp2_c{code}.s2p"))
        print(f"code {code}: mu {mu:.3f} at {frequency / 1e9:.3f} GHz", flush=True)
        least.append(mu)
    emit("mu_min", min(least))
    emit("i_follower_ma", min(follower) * 1e3)


if __name__ == "__main__":
    main()
