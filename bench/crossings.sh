#!/bin/sh
# Crossing corners
# Writes runs/crossings.md from what signoff sim prints; rerun it after a circuit change.
set -u
out=runs/crossings.md
corners=ff_hot_low,ss_cold_bcs,ff_cold_wcs,tt_wcs,tt_bcs
benches="gain sp noise power startup tran model loop standby wake"
core_benches="input steer bias"
command="signoff sim bench/crossings.toml $benches --corner $corners -j 4 --out build/signoff/crossings"
core_command="signoff sim bench/crossings_core.toml $core_benches --corner $corners -j 4 --out build/signoff/crossings_core"
mkdir -p runs build/signoff

# Run every bench that judges a row at every crossing, with the rows' mismatch samples
echo "running: $command"
$command > build/signoff/crossings.log 2>&1
status=$?
echo "running: $core_command"
$core_command >> build/signoff/crossings.log 2>&1
core_status=$?
[ "$status" -eq 0 ] && status=$core_status

# Judge the binding rows. The stretch rows gate nothing, and the rows limited to tt (power,
# function_typical, standby_typical) hold no limit at a crossing, so they are printed and not judged.
misses=$(grep -E "^row " build/signoff/crossings.log | grep -Ev "^row (s11_spread|nf_top_stretch|power|function_typical|standby_typical)," | grep -Ec "missed|not measured")
rows=$(grep -Ec "^row " build/signoff/crossings.log)
# signoff sim exits 1 when any row misses, the rows left out above included, so only a status
# above 1 (a run that could not be made) fails the record by itself
if [ "$status" -le 1 ] && [ "$rows" -gt 0 ] && [ "$misses" -eq 0 ]; then
    verdict=pass
else
    verdict=fail
fi

# Record the command, every figure and the verdict; name the commit before the record is rewritten
commit=$(git describe --always --dirty)
drawn=$(python3 -c "import tomllib; print(', '.join(c['name'] for c in tomllib.load(open('signoff/kaolna.toml', 'rb')).get('cell', []) if 'extracted' in c))")
{
    echo "# Crossings"
    echo
    echo "Written by bench/crossings.sh (make crossings) at commit $commit, with the drawn cells ($drawn) from their extracted netlists and the other leaves from their schematics. The benches that ran are $benches of signoff/kaolna.toml and $core_benches of signoff/core.toml, every one with the mismatch samples of its rows, from the commands"
    echo
    echo "    $command"
    echo "    $core_command"
    echo
    echo "| Corner | Process | vdd | Temperature | Passives |"
    echo "|---|---|---|---|---|"
    echo "| ff_hot_low | ff | 1.08 V | 105 °C | typical |"
    echo "| ss_cold_bcs | ss | 1.08 V | −40 °C | bcs |"
    echo "| ff_cold_wcs | ff | 1.32 V | −40 °C | wcs |"
    echo "| tt_wcs | tt | 1.2 V | 27 °C | wcs |"
    echo "| tt_bcs | tt | 1.2 V | 27 °C | bcs |"
    echo
    echo "Verdict: $verdict ($misses binding rows missed or not measured, exit status $status). Stretch rows (s11_spread, nf_top_stretch) are printed and gate nothing, and so are the rows limited to tt (power, function_typical, standby_typical), whose limits do not apply at a crossing."
    echo
    echo "Bias over every run and sample of the benches of signoff/kaolna.toml, then of the bias bench of signoff/core.toml, from the operating-point lines of their post logs (python3 -m kaolna.opsummary):"
    echo
    echo '```'
    python3 -m kaolna.opsummary build/signoff/crossings || echo "no bias summary"
    python3 -m kaolna.opsummary build/signoff/crossings_core || echo "no bias summary"
    echo '```'
    echo
    echo '```'
    cat build/signoff/crossings.log
    echo '```'
} > "$out"
echo "crossings: $verdict, wrote $out"
[ "$verdict" = pass ]
