"""Noise bench figures."""

import numpy as np

from kaolna import freq, noise, opcheck
from kaolna.report import emit_many
from kaolna.wrdata import read_wrdata


def main():
    folder = opcheck.run_dir()
    opcheck.require(folder / "op_c3.txt")

    # Match the two sweeps point by point
    gain = read_wrdata(folder / "gain_vs.txt")
    density = read_wrdata(folder / "onoise.txt")
    same = gain["frequency"].shape == density["frequency"].shape
    if not (same and np.all(freq.same(gain["frequency"], density["frequency"]))):
        raise SystemExit("noise and gain sweeps differ in frequency")

    emit_many("nf_db", noise.nf_db(density["onoise_v2hz"], gain["gain_vs"]))


if __name__ == "__main__":
    main()
