# Bias loops with one device between vdd and vg

The replica bias of the tracking release fed vg through a PMOS common-gate device Mcg1 that stood in series with the PMOS source Mprep. At the slow corners vdd − vg is only 0.37 V, less than the two saturation voltages (0.194 + 0.202 V at ss_hot), so Mcg1 sat 45 mV into triode at ss_hot and Mprep 37 mV into triode at ss, 1.08 V, 105 °C with bcs passives. nd then followed vg instead of its reference, and the operating-point check, which judged only M1 and Mrc, did not see it. The same release held nd a fixed drop I·Rs below vq, and at L = 2 µm and 0.4 µA/µm Mprep's own Vdsat (0.19 V when hot) left no drop that kept both Mprep and Mrc 50 mV above their Vdsat at ss_hot and at ff_hot.

## Circuit

Mcg1's current is now folded through an NMOS mirror (Mf1, Mf2) and a PMOS mirror (Mh1, Mh2) back into vg, so Mh2 is the only device between vdd and vg. vg is loaded by the sink Mgs instead of a resistor, so Mcg1 carries a copy of the bench current (10 µA) at every corner and the replica carries exactly Mprep's current less that copy. Cff from nd to vg keeps the fast path of the old loop. The follower reference keeps its common-gate device Mcg2 into vbn, because vdd − vbn (0.59 V at ss_hot) has room for two devices, and vbn is loaded by the sink Mbs. Cff2 (26 µm square) from nb to vbn compensates that loop.

The PMOS copies (Mpd, Mprep, Mpbn, Mpr) are L = 1 µm at 0.2 µA/µm. Their Vdsat is then 0.15 V when hot and 0.10 V when cold, about 40 mV less than at L = 2 µm and 0.4 µA/µm, with the same gate area. The sinks Mnd, Mnr, Mgs, Mf1 and Mf2 are 2 µm / 2 µm (Mbs 1 µm / 2 µm), dense enough that the diodes stay saturated when hot, so each copy carries its share within a few percent.

nd and nb sit a drop below vdd that is set by the reference branch: 10 µA from Mpr through Rs (0.5 µm × 42 µm, from vdd) and the diode Md, which has Mcg1's size and current, so nd = vdd − 10 µA·Rs. Cvcg ties vcg to vdd, so the drop holds through a supply step.

## The drop

The window for the drop at each corner is bounded below by the PMOS sources (their Vdsat + 50 mV) and above by Mrc and Mbf (the drop that leaves each 50 mV above its own Vdsat). On the schematic leaves (op decks, no mismatch) the window is 200 to 255 mV at ff, 1.08 V, 105 °C, 200 to 276 mV at ff_hot, 201 to 352 mV at ss_hot and 150 to 437 mV at ss_cold. Mprep's Vdsat falls by 50 mV from hot to cold, but so does the lower bound only, because the upper bound is set by Mrc and Mbf, which have most room when cold. A drop that tracks Mprep's Vdsat was tried first and did not serve.

| Attempt (schematic leaves, no mismatch, ten corners and crossings) | Least margin | Where |
|---|---|---|
| drop from ΔVGS of Md at 7.5 times Mcg1's density, copies at 0.4 µA/µm | 43 mV | Mprep at ss_cold, Mrc 67 mV at ff_hot |
| copies at 0.2 µA/µm, ΔVGS at 2.5 times plus 10 µA through 28 µm of rppd | 29 mV | Mbf at ff, 1.08 V, 105 °C |
| the same with Md and Mcg1 of equal size (drop from Rs alone), Rs 28 µm | 8 mV | Mprep at ss_hot |
| Rs 40 µm | 69 mV | Mprep at ff_hot |
| Rs 42 µm (kept) | 68 mV | Mrc at ff, 1.08 V, 105 °C |

Cause: the ΔVGS of two PMOS devices is close to proportional to absolute temperature (0.26 V at ff_hot, 0.16 V at ss_cold in the first attempt), while the window is narrowest when hot and widest when cold. The rppd drop moves only with the resistor corner (±10%), and the lower Vdsat of the L = 1 µm copies leaves room for that. The drop is therefore a flat 10 µA·Rs, not a copy of Mprep's Vdsat, and Mprep keeps 78 mV or more when hot and 111 mV or more when cold.

## Margins over the samples

Every bench now writes the drain-source and saturation voltage of each bias-loop device after its operating point, and the operating-point check refuses any of them under 50 mV (kaolna/opcheck.py, LOOP_DEVICES). The self-cascode reference (Mref, Mrc2, Mnp) sits at the edge of saturation by design and is not judged, and neither are the standby switches.

Every run and sample of the whole `signoff run signoff/kaolna.toml` in CI on commit 97903ea, with lna_input, lna_steer, lna_bias, lna_load and lna_buf extracted and lna_drv schematic (`python3 -m kaolna.opsummary` on its run folder):

| Corner | M1 over the samples | Least margin |
|---|---|---|
| tt | 5.75 to 6.29 mA | Mprep 99 mV |
| ss_hot | 5.83 to 6.28 mA | Mprep 78 mV |
| ss_cold | 5.56 to 6.12 mA | Mprep 111 mV |
| ff_cold | 5.70 to 6.29 mA | Mpbn 116 mV |
| ff_hot | 5.92 to 6.41 mA | Mbs 70 mV |

The same at the five crossings, from runs/crossings.md (`make crossings` on commit 97903ea):

| Crossing | M1 over the samples | Least margin |
|---|---|---|
| ff, 1.08 V, 105 °C | 5.91 to 6.40 mA | Mrc 56 mV |
| ss, 1.08 V, −40 °C, bcs | 5.48 to 6.04 mA | Mprep 74 mV |
| ff, 1.32 V, −40 °C, wcs | 5.77 to 6.38 mA | Mrc 119 mV |
| tt, wcs | 5.78 to 6.32 mA | Mprep 119 mV |
| tt, bcs | 5.71 to 6.25 mA | Mprep 78 mV |

bias_mirror (the core bench of lna_bias alone, extracted, 20 samples) reaches 8.69% at ff_hot and 9.65% at ss, 1.08 V, −40 °C with bcs passives, against its 10% limit, and every loop device of that bench keeps 70 mV or more at the five corners.

## Stability

The loop bench (kaolna/loop.py) breaks each loop at its gates behind a unity buffer in the whole macro at code 3. Phase margin and crossover from the CI run on commit 97903ea:

| Corner | vg loop | vbn loop |
|---|---|---|
| tt | 86.7° at 14.9 MHz | 89.3° at 39.9 MHz |
| ss_hot | 88.5° at 11.5 MHz | 90.3° at 32.4 MHz |
| ss_cold | 87.1° at 14.9 MHz | 90.5° at 46.3 MHz |
| ff_cold | 83.8° at 17.7 MHz | 88.0° at 46.7 MHz |
| ff_hot | 85.3° at 13.7 MHz | 88.3° at 32.3 MHz |

Without Cff2 the vbn loop had 45 to 47° (schematic, tt and ff_cold), as in the tracking release, and with Cff2's nb plate on vss it has 27 to 28°, which is the slip the loop_cap_slip fault plants.

A −50 mV, 1 ns step of the vdd pad at code 3 (bench/supply_step.sp, run with `signoff sim signoff/kaolna.toml supply_step` at the five corners on commit e937b6f) moves vg and vbn by 2 to 4 mV net. The step couples a first excursion of up to 9.4 mV into vg and 13.1 mV into vbn through the PMOS gates and Cff2, and each line then crosses its final value twice before it settles, with an overshoot beyond the final value of 15 to 46% of the small net change. M1's current moves by 3.1% at most and is within 1% of its final value 48 to 75 ns after the step, the follower's 24 to 33 ns after it. Tying Cvcg to vss instead of vdd left vcg behind the step and gave 32 to 88% overshoot in a trial on the schematic leaves. The tracking release (commit 2ddd238, the same bench in a trial copy) gave 15 to 22% overshoot with one crossing by the same measure, with smaller first excursions (6.0 to 7.5 mV), because it had neither Cff2 nor a drop referred to vdd.
