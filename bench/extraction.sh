#!/bin/sh
# Extraction record
# Writes runs/extraction.md: NF of the core's schematic and of its extraction, and the supply bench at every corner.
set -u
out=runs/extraction.md
mkdir -p runs build/extraction

# Name the commit before anything is written
commit=$(git describe --always --dirty)

# Run each case
status=0
run() {
    label=$1
    shift
    echo "running: $*"
    echo "### $label" >> build/extraction/log.md
    echo >> build/extraction/log.md
    echo "    $*" >> build/extraction/log.md
    echo >> build/extraction/log.md
    "$@" > build/extraction/run.log 2>&1 || status=1
    echo '```' >> build/extraction/log.md
    grep -E "^[a-z]+ [a-z_]+: |^row " build/extraction/run.log >> build/extraction/log.md || status=1
    echo '```' >> build/extraction/log.md
    echo >> build/extraction/log.md
}
rm -f build/extraction/log.md
run "Schematic" signoff sim signoff/kaolna.toml noise --corner tt,ss_hot --schematic -j 2 --out build/extraction/schematic
run "Whole core extracted, fingers joined into the schematic's instances (the signed-off netlist)" \
    signoff sim signoff/kaolna.toml noise --corner tt,ss_hot -j 2 --out build/extraction/joined
run "Supply bench on the extracted core" \
    signoff sim signoff/kaolna.toml supply --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/extraction/supply

# Record the commands and figures
{
    echo "# Extraction record"
    echo
    echo "Written by bench/extraction.sh at commit $commit. The noise bench runs at tt and ss_hot on the schematic of kaolna_core (estimated pad capacitance left out, no route loads) and on its own extracted netlist. The supply bench (bench/supply.sp) gives the impedance of the on-chip vdd (z_vdd_band_ohm across the band, z_vdd_peak_ohm and its frequency from 0.1 to 10 GHz), and the top-code gain with the cascode gates on the quiet supply vq (gain_quiet_db) and with vq tied to a copy of vdd (gain_tied_db); quiet_supply_gain_db is the least difference across the band."
    echo
    if [ "$status" -eq 0 ]; then echo "Every run finished."; else echo "A run failed; see the figures below."; fi
    echo
    cat build/extraction/log.md
} > "$out"
echo "extraction record: wrote $out"
exit $status
