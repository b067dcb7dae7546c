"""Add the EXTBlock marker that Magic leaves out of a poly resistor's GDS.

Usage: extblock.py IN.gds OUT.gds CELL
Writes OUT.gds with its top cell renamed CELL and EXTBlock (111/0) over the
resistor poly, grown by its 0.18 um enclosure (rule Rppd.d).
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


def main(source, target, cell_name):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    poly = db.Region()
    for number, datatype in (GATPOLY, POLYRES):
        index = layout.find_layer(number, datatype)
        if index is not None:
            poly += db.Region(top.begin_shapes_rec(index))
    if poly.is_empty():
        sys.exit(f"extblock: no resistor poly in {source}")
    marker = poly.merged().sized(round(ENCLOSURE_UM / layout.dbu))
    # Fill the gaps between the markers of neighbouring bars (EXTB.b)
    close = round(SPACE_UM / 2 / layout.dbu)
    marker = marker.sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(marker)
    top.name = cell_name
    layout.write(target)
    print(f"extblock: {cell_name} marked, {marker.count()} shape(s)")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
