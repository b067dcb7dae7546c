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

The planted fault is the last slip. The follower drives the 2 pF (67 Ω at 2.14 GHz) as a transconductor, so its current swings by its whole bias at a small input, and iip3_top fails at every corner while the operating point is unchanged.
