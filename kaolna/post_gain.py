"""Gain bench figures."""

from kaolna import opcheck, steps
from kaolna.report import emit_many
from kaolna.wrdata import read_wrdata


def main():
    folder = opcheck.run_dir()

    # Check the bias in every code
    for code in steps.CODES:
        opcheck.require(folder / f"op_c{code}.txt")

    # Read the gain of every code
    gain = {code: read_wrdata(folder / f"gain_c{code}.txt")["gain_db"] for code in steps.CODES}

    emit_many("gain_top_db", gain[3])
    emit_many("step_db", steps.steps_db(gain))
    emit_many("range_db", steps.range_db(gain))


if __name__ == "__main__":
    main()
