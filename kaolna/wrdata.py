"""ngspice wrdata reader."""

from pathlib import Path

import numpy as np


def read_wrdata(path, complex_names=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Every vector named in complex_names takes two columns (real, imaginary)
    under its one header name and is returned as a complex array.
    """
    path = Path(path)
    complex_names = set(complex_names)

    # Read the header
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0].split()

    # Fold the repeated header name that ngspice writes for a complex vector
    folded = []
    for name in names:
        if folded and name == folded[-1] and name in complex_names:
            continue
        folded.append(name)
    names = folded
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    unknown = complex_names - set(names)
    if unknown:
        raise ValueError(f"{path}: complex vectors not in header: {sorted(unknown)}")
    widths = [2 if name in complex_names else 1 for name in names]
    ncols = sum(widths)

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != ncols:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {ncols}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric token") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)

    # Split the columns into vectors
    vectors = {}
    column = 0
    for name, width in zip(names, widths):
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
        column += width
    return vectors
