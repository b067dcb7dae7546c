# Planted fault for the model rows

## What was seen

The model rows could not be moved by most circuit slips. The model bench refits a1, a3, the band-pass and the input to whatever circuit it runs, so model_gain follows every slip (the band-pass fitted each one within 0.01 dB). iip3_top had about 8 dB of margin at ss_hot, and the operating-point check of the bench refuses a slip that moves the follower's or M1's current by more than 10%, which leaves the row without a figure rather than failing it.

## Slips tried

Each slip was applied in a trial copy of the commit named (a range where the record kept no single commit; the circuit is the same schematic core throughout it), and the model bench was run with `signoff sim signoff/kaolna.toml model`. The figure is the transistor two-tone IIP3 at ss_hot unless a corner is named. The design gives −3.9 dBm at ss_hot on the schematic core (e9c5784) and −4.4 dBm on the extracted core (823e850 and later).

| Slip | Commit | Result |
|---|---|---|
| follower ten times too narrow | 82be62c to 45da52a | operating point refused at every corner (follower 2.4 to 2.7 mA) |
| follower five times too narrow | 82be62c to 45da52a | −8.1 dBm, and an IM3 slope of 3.23 at ss_cold |
| Rp ten times long | 82be62c to 45da52a | −8.35 dBm |
| Ls ten and a hundred times small | 82be62c to 45da52a | −7.6 and −8.1 dBm |
| sink ten times wide and long | 82be62c to 45da52a | operating point refused (6.9 mA) |
| tank or buffer supply on vdd_dump, decap cut to one unit | 82be62c to 45da52a | almost no change |
| follower length 0.5 µm | 823e850 | −4.0 dBm |
| Rp shorted by a label slip | 823e850 | −11.1 dBm |
| rfout wire load entered as 20 pF instead of 20 fF | 823e850 | −16.8 dBm, −20.3 at ss_cold, −21.2 at ff_cold; at tt the bench refuses the fit because IM3 changes sign between levels, and the faults check counts a row without a figure at one corner as an error, not a catch |
| rfout wire load entered as 5 pF or 10 pF | ac1699a | −19.1 and −19.6 dBm at tt, but IM3 slopes of 2.88 to 2.90 at ss_cold, near the edge of the window |
| rfout wire load entered as 2 pF instead of 20 fF | ac1699a | −14.3 dBm, −16.0 at tt, −17.2 at ss_cold, −16.6 at ff_cold, every IM3 slope within 3.00 to 3.10 |

## Fix

The planted fault was the last slip. The follower drives the 2 pF (67 Ω at 2.14 GHz) as a transconductor, so its current swings by its whole bias at a small input, and iip3_top fails at every corner while the operating point is unchanged.

## After the noise-figure redesign

With Cex 15 µm the top gain rose by about 3 dB and iip3_top fell to about −7.4 dBm at ss_hot, so the 2 pF slip pushed the top code out of its cubic region: at tt the IM3 slope read 3.30 dB/dB and the bench gave no figure, which the faults check counts as an error. Trial runs of the model bench at the five corners on commit e26e184, with the follower sink and its load replica in place:

| Slip | Result |
|---|---|
| rfout wire load entered as 1 pF | no figure at tt (IM3 slope 3.24) and at ss_hot (IM3 changes sign) |
| rfout wire load entered as 500 fF | −12.77 dBm at ss_cold, the other corners met (−11.04 dBm at best) |
| rfout wire load entered as 700 fF | −12.59 to −14.56 dBm, every corner missed, IM3 slopes within 3.0 ± 0.2 |

The planted fault is now the 700 fF slip (tests/faults/rfout_load_700f.patch), a wire load 35 times too large. It is a slip in a capacitor that the whole-macro layout will remove, so it has to be replaced once the routes are drawn.

## After the top gain was re-centred

With the tank damped for linearity (doc/notes/linearity.md) the 700 fF load left iip3_top at −8.2 to −10.5 dBm, inside its limit, so the planted fault went back to the 2 pF slip, which gives −14.0 to −16.6 dBm at the five corners with every IM3 slope within 3.00 to 3.11 (`signoff sim signoff/kaolna.toml model` in a trial copy of commit eb36f13). Slips tried on that circuit first, each in a trial copy: Cex's bottom plate on vss instead of src (−4.3 and −5.7 dBm at tt and ss_hot, model_gain 0.06 and 0.10 dB), the 4-unit leg's gate-line capacitor a tenth of its width (IIP3 within 0.4 dB of the design), the tank damping Rp ten times long or open (the two-tone reading refuses the levels, so the row would have no figure), and the decaps of lna_load 27 µm instead of 70 µm (the drawn cell then shorts out to vdd, so LVS stops the build). The rfout wire load is an estimate that goes once the core is drawn whole, so a model-moving slip that survives that extraction is still to come.

## A slip that survives the whole core

Two slips in the follower's drain switch Msw, carried into both xschem/lna_buf.sch and layout/lna_buf.tcl and rebuilt with make netlist layout pex, were tried first in trial copies of commit 54550b0 (`signoff sim signoff/kaolna.toml model --samples 0`):

| Slip | Result |
|---|---|
| Msw with 4 fingers instead of 40 (20 µm) | operating point refused at ss_hot (follower 2.21 mA), no figure at tt (IM3 slope 2.52) |
| Msw with 8 fingers instead of 40 (40 µm) | follower at 2.98 mA, but no figure at ss_hot (IM3 slope 3.30) |

A slip in the circuit that moves the model rows far enough either shifts the operating point past its check or pushes the top code out of its cubic region, and the faults check counts a row without a figure as an error. The planted fault is therefore a slip in the model's own source, model/kaolna_lna.va, which every bench of the whole core still compiles and runs: the tank is driven from the voltage at rfin instead of the voltage across the model's series input capacitor (tests/faults/model_tank_drive.patch). It leaves the fit of the transistors alone and moves model_gain to 10.1 dB at ss_hot in the same trial copy, and it needs no rebuild, so the faults check reruns the model bench and nothing else. The locked rows take both model figures from the one model bench, so the bench cannot be split into an AC part that the fault alone would rerun.
