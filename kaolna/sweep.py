"""IIP3 sweep bench."""

import sys

import numpy as np

from kaolna import model, opcheck, steps
from kaolna.behaviour import CODE_UNITS
from kaolna.report import emit

SWEEP = tuple(float(level) for level in range(-45, -4))
TRANSISTOR = (-40.0, -35.0, -30.0)
COLUMNS = "corner,source,code,pavail_dbm,fund_v,im3_v,iip3_dbm,units"


def table_path(corner):
    return model.ROOT / "build" / "model" / f"kaolna_lna_{corner}.spice"


def read_card(corner):
    """The model card of the corner from make model, renamed for the deck."""
    path = table_path(corner)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; make model writes it")
    lines = [line for line in path.read_text().splitlines() if line.startswith(("+", ".model"))]
    if not lines or not lines[0].startswith(".model "):
        raise ValueError(f"{path}: no .model card")
    lines[0] = ".model kaolna_model kaolna_lna_model"
    return "\n".join(lines) + "\n"


def level_iip3(pavail_dbm, fund, im3):
    """IIP3 extrapolated from one level, Pin + (Pfund - Pim3) / 2 in dB."""
    return pavail_dbm + 10.0 * np.log10(abs(fund / im3))


def rows(corner, source, code, levels, fund, im3):
    return [f"{corner},{source},{code},{level:g},{abs(f):.6e},{abs(i):.6e},{level_iip3(level, f, i):.3f},"
            f"{CODE_UNITS[code]}" for level, f, i in zip(levels, fund, im3)]


def main():
    folder = opcheck.run_dir()
    corner, vdd, header, netlist = opcheck.command_env()
    lines = [COLUMNS]
    try:
        osdi = model.compile_model(folder)
        card = read_card(corner)

        # Sweep the model in every code
        print(f"model: {len(SWEEP)} levels from {SWEEP[0]:g} to {SWEEP[-1]:g} dBm in every code", flush=True)
        codes = sorted(steps.CODES, reverse=True)
        levels = {CODE_UNITS[code]: SWEEP for code in codes}
        outputs = [f"model_twotone_k{units}_{index}.txt" for units in levels for index in range(1, len(SWEEP) + 1)]
        deck = model.model_deck(osdi, card, header, levels, patterns=list(levels), ac=False)
        model.run_deck(folder, "sweep", deck, outputs)
        extrapolated = {}
        for code in codes:
            amps, fund, im3 = model.products(folder, f"model_twotone_k{CODE_UNITS[code]}", len(SWEEP))
            lines += rows(corner, "model", code, SWEEP, fund, im3)

            # Extrapolate from the lower level of the model bench
            index = SWEEP.index(model.LEVELS[CODE_UNITS[code]][0])
            extrapolated[code] = level_iip3(SWEEP[index], fund[index], im3[index])
            print(f"model code {code}: IIP3 {extrapolated[code]:.2f} dBm from {SWEEP[index]:g} dBm", flush=True)

        # Put transistor points beside the top code
        print(f"transistors: code 3 at {', '.join(f'{level:g}' for level in TRANSISTOR)} dBm", flush=True)
        outputs = ["op_c3.txt"] + [f"twotone_c3_{index}.txt" for index in range(1, len(TRANSISTOR) + 1)]
        model.run_deck(folder, "transistor_c3", model.transistor_deck(3, header, netlist, TRANSISTOR), outputs)
        opcheck.require(folder / "op_c3.txt", vdd)
        amps, fund, im3 = model.products(folder, "twotone_c3", len(TRANSISTOR))
        lines += rows(corner, "transistor", 3, TRANSISTOR, fund, im3)
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"IIP3 sweep failed: {error}")

    (folder / "sweep.csv").write_text("\n".join(lines) + "\n")
    for code in sorted(extrapolated, reverse=True):
        emit(f"iip3_c{code}_dbm", extrapolated[code])


if __name__ == "__main__":
    main()
