"""Poly resistor noise figures."""

import os

from kaolna import opcheck
from kaolna.noise import BOLTZMANN
from kaolna.report import emit
from kaolna.wrdata import read_wrdata


def main():
    folder = opcheck.run_dir()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    resistance = read_wrdata(folder / "resistance.txt")

    # Ratio of each density to 4kTR
    for name in ("rppd", "rsil"):
        density = read_wrdata(folder / f"noise_{name}.txt")[f"{name}_v2hz"][0]
        ohms = resistance[f"{name}_ohm"][0]
        print(f"{name}: {ohms:.1f} ohm, {density:.4g} V^2/Hz", flush=True)
        emit(f"{name}_noise_ratio", density / (4 * BOLTZMANN * kelvin * ohms))


if __name__ == "__main__":
    main()
