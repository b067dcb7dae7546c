#!/usr/bin/env python3
# Total MIM area of a layout

import sys

import klayout.db as db

USAGE = "usage: mim_area.py LAYOUT.gds CELL LIMIT_UM2"

# MIM drawing layer of the kit, as its DRC deck reads it for rule MIM.gR
MIM = (36, 0)


def mim_area(path, cell):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path} holds no cell {cell}")
    region = db.Region(top.begin_shapes_rec(layout.layer(*MIM)))
    region.merge()
    return region.area() * layout.dbu ** 2


def main(arguments):
    if len(arguments) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    path, cell, limit = arguments
    try:
        area = mim_area(path, cell)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"mim_area: FAIL: {error}", file=sys.stderr)
        return 1
    verdict = "pass" if area <= float(limit) else "FAIL"
    print(f"mim_area {cell}: {area:.0f} um2 of MIM, at most {float(limit):.0f} um2 (MIM.gR): {verdict}")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
