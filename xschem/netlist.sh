#!/bin/sh
# Netlist one leaf schematic
set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
outdir=$2
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?is not set: export it as the folder that holds ihp-sg13g2}"

# Check the schematic exists
if [ ! -f "$here/$cell.sch" ]; then
    echo "FAIL: no schematic $here/$cell.sch" >&2
    exit 1
fi

# Prepare the user and output directories
mkdir -p "$HOME/.xschem" "$outdir"
rm -f "$outdir/$cell.spice"

# Write the cell as a real .subckt rather than a commented top level
echo "netlisting $cell into $outdir"
xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$outdir" "$here/$cell.sch" || {
    echo "FAIL: xschem exited with status $?" >&2
    exit 1
}

# Check the result
if [ ! -s "$outdir/$cell.spice" ]; then
    echo "FAIL: $outdir/$cell.spice missing or empty" >&2
    exit 1
fi
echo "wrote $outdir/$cell.spice"
