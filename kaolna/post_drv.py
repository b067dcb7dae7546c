"""Gate driver line impedance figures."""

import numpy as np

from kaolna import core, opcheck
from kaolna.report import emit, emit_many
from kaolna.wrdata import read_wrdata

LINES = ("gl0", "gd0", "gl1", "gd1", "gl2", "gd2")
STATES = {0: "low", 1: "high"}

# A line counts as high above this fraction of vq and as low below the next
HIGH = 0.9
LOW = 0.1


def levels(path, state):
    """Check that every line sits at its level for the pin state, and return vq."""
    record = read_wrdata(path)
    names = ["v(vq)"] + [f"v({line})" for line in LINES]
    missing = [name for name in names if name not in record]
    if missing:
        raise ValueError(f"{path}: record lacks {missing}")
    vq = float(record["v(vq)"][0])
    if vq <= 0:
        raise ValueError(f"{path}: vq is {vq:.3f} V")
    for line in LINES:
        value = float(record[f"v({line})"][0])
        high = line.startswith("gl") == (state == 1)
        if high and value < HIGH * vq or not high and value > LOW * vq:
            level = "high" if high else "low"
            raise ValueError(f"{path}: {line} is at {value:.3f} V with vq at {vq:.3f} V, not {level}")
    return vq


def impedance(path):
    """Frequencies and |Z| of one line, refusing a record without a positive |Z|."""
    record = read_wrdata(path)
    missing = [name for name in ("frequency", "z_ohm") if name not in record]
    if missing:
        raise ValueError(f"{path}: record lacks {missing}")
    z_ohm = record["z_ohm"]
    if np.any(z_ohm <= 0):
        raise ValueError(f"{path}: |Z| is not positive everywhere")
    core.check_band(record["frequency"])
    return z_ohm


def main():
    folder = opcheck.run_dir()

    # Read every line in both pin states before printing anything
    values = []
    worst = (0.0, None, None)
    for state, name in STATES.items():
        vq = levels(folder / f"op_s{state}.txt", state)
        print(f"pins {name}: vq at {vq:.3f} V, every line at its level", flush=True)
        for line in LINES:
            z_ohm = impedance(folder / f"z_s{state}_{line}.txt")
            print(f"pins {name}: {line} {z_ohm.min():.2f} to {z_ohm.max():.2f} ohm", flush=True)
            values.append(z_ohm)
            if z_ohm.max() > worst[0]:
                worst = (float(z_ohm.max()), line, name)
    print(f"worst: {worst[1]} with the pins {worst[2]}, {worst[0]:.3f} ohm", flush=True)
    emit_many("line_ohm", np.concatenate(values))
    emit("worst_line_ohm", worst[0])


if __name__ == "__main__":
    main()
