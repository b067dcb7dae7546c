"""Gain bench figures."""

import sys

from kaolna import core, fine, opcheck, steps
from kaolna.report import emit_table
from kaolna.wrdata import read_wrdata

# Patterns between the codes, which the bench names by their units
BETWEEN = (3, 5, 6, 7)


def check_pins(path, units):
    """Stop the post script unless the op record's pins send the given units to the tank."""
    try:
        found = fine.units_of_record(path)
    except ValueError as error:
        sys.exit(f"pin check failed: {error}")
    if found != units:
        sys.exit(f"{path}: the pins send {found} units to the tank, not {units}")


def main():
    folder = opcheck.run_dir()
    records = {fine.CODE_UNITS[code]: f"c{code}" for code in steps.CODES}
    records.update({units: f"k{units}" for units in BETWEEN})

    # Check the bias and the pins of every pattern
    for units, name in sorted(records.items(), reverse=True):
        opcheck.require(folder / f"op_{name}.txt")
        check_pins(folder / f"op_{name}.txt", units)

    # Read the gain of every pattern across the band
    ladder = {}
    for units, name in records.items():
        record = read_wrdata(folder / f"gain_{name}.txt")
        try:
            core.check_band(record["frequency"])
        except ValueError as error:
            sys.exit(f"gain_{name}.txt: {error}")
        ladder[units] = record["gain_db"]
    gain = {code: ladder[fine.CODE_UNITS[code]] for code in steps.CODES}

    # Name the pattern furthest from the ideal ladder
    units, column, deviation = fine.worst_pattern(ladder)
    print(f"fine gain: {units} units deviate most, by {deviation:+.3f} dB at band point {column + 1}", flush=True)

    emit_table([("gain_top_db", gain[3]), ("step_db", steps.steps_db(gain)), ("range_db", steps.range_db(gain)),
                ("fine_error_db", fine.error_db(ladder)), ("fine_rise_db", fine.rise_db(ladder))])


if __name__ == "__main__":
    main()
