"""S-parameters, noise and gain at one code and corner."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from kaolna import steps
from kaolna.noise import nf_db
from kaolna.wrdata import read_wrdata


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--corner", required=True)
    args = parser.parse_args()
    steps.check_code(args.code)

    # Run the three benches at the corner, without mismatch samples
    out = Path("build/sim")
    command = ["signoff", "sim", "signoff/kaolna.toml", "gain", "sp", "noise",
               "--corner", args.corner, "--samples", "0", "--out", str(out)]
    print("running: " + " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        sys.exit(f"signoff sim exited with {result.returncode}")

    # Read the chosen code's records
    gain = read_wrdata(out / "spec" / "gain" / args.corner / f"gain_c{args.code}.txt")
    s11 = read_wrdata(out / "spec" / "sp" / args.corner / f"s11_c{args.code}.txt", complex_names=["s_1_1"])
    print(f"code {args.code} at {args.corner}")
    print(f"{'MHz':>8} {'gain dB':>8} {'S11 dB':>8}")
    for frequency, gain_db, reflection in zip(gain["frequency"], gain["gain_db"], s11["s_1_1"]):
        print(f"{frequency / 1e6:8.0f} {gain_db:8.2f} {20 * np.log10(abs(reflection)):8.2f}")

    # Noise is simulated at the top code only
    noise_folder = out / "spec" / "noise" / args.corner
    density = read_wrdata(noise_folder / "onoise.txt")
    voltage_gain = read_wrdata(noise_folder / "gain_vs.txt")
    figure = nf_db(density["onoise_v2hz"], voltage_gain["gain_vs"])
    print("noise figure at code 3: " + ", ".join(f"{value:.2f}" for value in figure) + " dB")


if __name__ == "__main__":
    main()
