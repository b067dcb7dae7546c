#!/bin/sh
# Extraction record
# Writes runs/extraction.md: NF before and after extraction, and the supply bench at every corner.
set -u
out=runs/extraction.md
mkdir -p runs build/extraction

# Magic's own netlist of lna_input in place of the joined one. The benches probe M1's Vds and Vdsat
# on XM1a, so its first finger takes that name; every finger shares M1's nets and so its voltages.
awk '!done && $1 ~ /^X/ && $2 == "casc" && $3 == "g1" && $4 == "src" { $1 = "XM1a"; done = 1 } { print }' \
    build/extracted/lna_input.spice > build/extraction/lna_input_magic.spice
if ! grep -q '^XM1a casc g1 src' build/extraction/lna_input_magic.spice; then
    echo "FAIL: no M1 finger found in build/extracted/lna_input.spice" >&2
    exit 1
fi
sed 's#extracted = "build/joined/lna_input.spice"#extracted = "build/extraction/lna_input_magic.spice"#' signoff/kaolna.toml \
    > build/extraction/magic.toml
if cmp -s signoff/kaolna.toml build/extraction/magic.toml; then
    echo "FAIL: signoff/kaolna.toml has no extracted key for lna_input" >&2
    exit 1
fi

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
run "Extracted, fingers joined into the schematic's instances (the signed-off netlists)" \
    signoff sim signoff/kaolna.toml noise --corner tt,ss_hot -j 2 --out build/extraction/joined
run "Extracted, Magic's netlist of lna_input with 80 one-finger M1 devices" \
    signoff sim build/extraction/magic.toml noise --corner tt,ss_hot -j 2 --out build/extraction/magic
run "Supply bench on the extracted core" \
    signoff sim signoff/kaolna.toml supply --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/extraction/supply

# Record the commands and figures
{
    echo "# Extraction record"
    echo
    echo "Written by bench/extraction.sh at commit $(git describe --always --dirty). The noise bench runs at tt and ss_hot on three netlists of the core. The supply bench (bench/supply.sp) gives the impedance of the on-chip vdd (z_vdd_band_ohm across the band, z_vdd_peak_ohm and its frequency from 0.1 to 10 GHz), and the top-code gain with the cascode gates on the quiet supply vq (gain_quiet_db) and with vq tied to a copy of vdd (gain_tied_db); quiet_supply_gain_db is the least difference across the band."
    echo
    if [ "$status" -eq 0 ]; then echo "Every run finished."; else echo "A run failed; see the figures below."; fi
    echo
    cat build/extraction/log.md
} > "$out"
echo "extraction record: wrote $out"
exit $status
