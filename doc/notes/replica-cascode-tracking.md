# Replica cascode out of saturation at ff_hot

At ff, 1.32 V, 105 °C the replica cascode Mrc sat at Vds 0.24 V against its own Vdsat of 0.44 V. The replica drain then ran 94 mV below casc, so the replica's DIBL set M1 at 6.52 mA and the follower at 3.3 mA, and every bench refused the corner.

Cause: Mrc's drain nd was vg plus a resistor drop (R1 times a bleed whose gate came from a divider of vq). The window for nd follows vq with a slope of one, about vq − 0.29 V at every corner (0.79 V at ss, 1.05 V at ff), while vg moves the other way over the corners. A bleed that grows with vq followed the window by about half of that, and no sizing of the divider, the bleed or R1 kept both Mrc and the PMOS source Mprep saturated at all five corners (the best of 27 sizings tried left Mrc 40 mV into triode at ff_hot or Mprep 70 mV into triode at ss_hot).

Fix: nd is held a fixed drop below vq by a common-gate loop. A reference branch (Rs, the PMOS diode Md and the sink Mnr) sets vcg, and the PMOS common-gate device Mcg1 on vcg passes the excess of Mprep's current into vg, where Rg1 turns it into the replica's gate voltage. nd therefore sits at vq minus the drop across Rs, whatever vg does, and the replica still carries exactly Mprep's current less the 15 to 20 µA in Rg1. Cff from nd to vg keeps the high-frequency diode path of the old loop, so the loop stays stable, and the startup bench settles at every corner. The follower reference does the same with Mcg2 and Rg2, and its follower replica Mbf is widened to the follower's density (21.3 µm at 0.2 mA against 320 µm at 3 mA, 9.2 against 9.4 µA/µm).

At code 3, in the whole `signoff run signoff/kaolna.toml` on commit 5b815b3 (drawn cells extracted, with the reference branch and the follower's load replica described below):

| Corner | M1 | Follower | Mrc above its Vdsat | nd |
|---|---|---|---|---|
| tt | 6.01 mA | 3.01 mA | 192 mV | 0.98 V |
| ss_hot | 6.00 mA | 3.00 mA | 191 mV | 0.87 V |
| ss_cold | 5.85 mA | 3.01 mA | 300 mV | 0.89 V |
| ff_cold | 6.01 mA | 3.01 mA | 187 mV | 1.10 V |
| ff_hot | 6.21 mA | 3.03 mA | 83 mV | 1.08 V |

The nd column and the PMOS source's margin come from op decks of the schematic leaves (trial runs, no mismatch), where Mprep keeps 56, 17, 50, 88 and 52 mV above its own Vdsat at the same corners. The window is narrowest at ff_hot, where Mrc's own Vdsat is 0.40 V, and Mprep's margin is smallest at ss_hot and ss_cold. Over the 20 samples of the gain bench at ff_hot Mrc keeps 65 to 98 mV.

## Follower current over the corners

With the reference at the follower's density the follower still spread from 2.77 mA (ss_cold) to 3.14 mA (ff_hot), and one ss_cold sample fell to 2.69 mA, outside the operating-point check's 10%. Most of the spread is the mixer load's own current, rfout/2 kΩ, which runs from 0.21 mA at ss_cold to 0.44 mA at ff_hot and which the sink mirror never saw. Rx, an rppd of 45 µm from x to vss (about 15 times the 2 kΩ load, the ratio of Msink to Mbn), now draws the load's share from the reference, so the sink (Msink 230 µm) gives the follower a current that no longer follows rfout's level. The follower now stays within 2.90 to 3.10 mA over every corner and sample of the same run. Rx assumes the mixer-input load of the interface table, so a different load moves the follower's current by the difference.

## Drop across Rs over temperature

The first version of the loop took the reference branch's current from Mnr, an NMOS of L = 1 µm on the bench-current reference's gate, whose own length is 4 µm. Its current, and so the drop below vq, rose with temperature: 0.11 V at ss, 1.08 V, −40 °C with bcs passives against 0.27 V at ff, 1.08 V, 105 °C. `make crossings` on commit 00664e1 then refused both crossings: at ff, 1.08 V, 105 °C the replica cascode sat 40 mV above its Vdsat, and at ss, −40 °C with bcs passives the PMOS source left saturation and M1 read 5.40 mA.

Fix: a small PMOS copy Mpr (24 µm / 2 µm, a tenth of Mpd) gives a 10 µA current that does not follow temperature, and Mnr mirrors it from the diode Mnd, both 4 µm / 1 µm at a low density, so Mnr stays saturated with vcg near 0.35 V. Rs is 42 µm (0.25 V at 10 µA) and Md 8 µm, near Mcg1's density. On the schematic leaves (op decks, no mismatch) the replica cascode keeps 63 mV at ff, 1.08 V, 105 °C and 84 mV at ff_hot, and M1 reads 5.64 mA at ss, −40 °C with bcs passives.

## What held and what did not

The common-gate loop held nd a fixed drop below vq only while Mcg1 was saturated, and at the slow corners it was not: Mcg1 stood in series with Mprep between vdd and vg, where 0.37 V is left at ss_hot, so Mcg1 sat 45 mV into triode at ss_hot and Mprep 37 mV into triode at ss, 1.08 V, 105 °C with bcs passives. The operating-point check judged only M1 and Mrc and passed this, and it was behind the two crossing samples at 5.25 and 5.40 mA. The temperature-flat reference branch (Mpr, Mnd, Mnr) held, and so did Rx. A fixed resistor drop held too, now taken from vdd, once the PMOS copies were made L = 1 µm at 0.2 µA/µm to lower their own Vdsat. The circuit that replaced the loop, with one device between vdd and vg and every loop device judged against its own Vdsat, is in bias-loops.md.
