"""S-parameters, noise and gain at one code and corner."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

from kaolna import noise, steps
from kaolna.wrdata import read_wrdata


def figure_count(out, row):
    """Figures that a signoff sim run printed for a row, from its values.csv."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        return 0
    with path.open(newline="") as table:
        return sum(1 for record in csv.DictReader(table) if record.get("row") == row)


def _signoff(benches, corner, out, extra=(), judged_row=None):
    command = ["signoff", "sim", "signoff/kaolna.toml", *benches,
               "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out), *extra]
    print("running: " + " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode == 0:
        return

    # Accept a row judged away from its own code, as long as its figures came out
    if judged_row and figure_count(out, judged_row):
        print(f"signoff sim exited with {result.returncode}, {judged_row} is judged at the top code only", flush=True)
        return
    sys.exit(f"signoff sim exited with {result.returncode}")


def noise_run_folder(out, corner):
    """The one run folder of a noise bench at a corner, named with its parameter by signoff."""
    folders = sorted((out / "spec" / "noise").glob(f"{corner}*/"))
    if len(folders) != 1:
        raise SystemExit(f"{out}: expected one noise run at {corner}, found {[folder.name for folder in folders]}")
    return folders[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--corner", required=True)
    args = parser.parse_args()
    steps.check_code(args.code)

    # Run gain and S-parameters, which sweep every code themselves
    out = Path("build/sim")
    _signoff(["gain", "sp"], args.corner, out)

    # Run noise at the chosen code
    # signoff sim's --at appends .param code=N to the deck, which overrides the noise bench's
    # default of 3. Below the top code nf_top misses its limit and signoff sim exits 1.
    noise_out = Path("build/sim-noise")
    _signoff(["noise"], args.corner, noise_out, ["--at", f"code={args.code}"],
             judged_row=None if args.code == 3 else "nf_top")

    # Read the chosen code's records
    gain = read_wrdata(out / "spec" / "gain" / args.corner / f"gain_c{args.code}.txt")
    s11 = read_wrdata(out / "spec" / "sp" / args.corner / f"s11_c{args.code}.txt", complex_names=["s_1_1"])
    print(f"code {args.code} at {args.corner}")
    print(f"{'MHz':>8} {'gain dB':>8} {'S11 dB':>8}")
    for frequency, gain_db, reflection in zip(gain["frequency"], gain["gain_db"], s11["s_1_1"]):
        print(f"{frequency / 1e6:8.0f} {gain_db:8.2f} {20 * np.log10(abs(reflection)):8.2f}")

    # Take the code from the noise run's own pins
    noise_folder = noise_run_folder(noise_out, args.corner)
    code = noise.code_of_run(noise_folder)
    if code != args.code:
        sys.exit(f"{noise_folder}: noise ran at code {code}, not {args.code}")
    _, figure = noise.nf_from_folder(noise_folder)
    print(f"noise figure at code {code}: " + ", ".join(f"{value:.2f}" for value in figure) + " dB")


if __name__ == "__main__":
    main()
