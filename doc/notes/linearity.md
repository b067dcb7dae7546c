# Top gain re-centred for linearity

The noise-figure redesign raised the top gain to 21.6 to 23.7 dB, 5.6 dB above the gain_top limit, and left the two-tone IIP3 at code 3 at −6.4 to −7.7 dBm. The plan's budget is a top gain of about 19 dB at the worst corner and band edge and an IIP3 of −4 dBm or better at every corner.

## Where the third-order products come from

Two tones at 2140 and 2160 MHz, −35 dBm each, code 3, with the fundamental and the mean IM3 read at M1's gate g1, at casc, at out and at rfout (bench/twotone.sp with those nodes saved, trial runs, lna_input, lna_steer and lna_bias extracted, the other leaves schematic):

| Rp | Corner | g1 | casc | out | rfout | IIP3 |
|---|---|---|---|---|---|---|
| 1.8 µm | tt | −72.8 dBc | −58.2 dBc | −60.0 dBc | −55.9 dBc | −6.90 dBm |
| 1.8 µm | ss_hot | −75.7 dBc | −62.3 dBc | −59.1 dBc | −55.2 dBc | −7.27 dBm |
| 1.8 µm | ss_cold | −78.4 dBc | −64.4 dBc | −62.4 dBc | −55.4 dBc | −7.17 dBm |
| 1.8 µm | ff_cold | −72.9 dBc | −57.7 dBc | −61.0 dBc | −56.9 dBc | −6.41 dBm |
| 1.8 µm | ff_hot | −67.4 dBc | −53.8 dBc | −55.9 dBc | −54.3 dBc | −7.69 dBm |
| 0.8 µm | tt | −84.6 dBc | −68.8 dBc | −69.1 dBc | −64.5 dBc | −2.72 dBm |
| 0.8 µm | ss_hot | −76.9 dBc | −71.7 dBc | −64.4 dBc | −61.1 dBc | −4.38 dBm |
| 0.8 µm | ss_cold | −79.5 dBc | −73.0 dBc | −68.1 dBc | −61.9 dBc | −4.03 dBm |
| 0.8 µm | ff_cold | −89.0 dBc | −68.7 dBc | −71.4 dBc | −66.2 dBc | −1.88 dBm |
| 0.8 µm | ff_hot | −80.6 dBc | −64.9 dBc | −66.6 dBc | −64.4 dBc | −2.74 dBm |

The gate of M1 is clean. The products appear at casc and out, where the swing at out acts on the cascode units and through casc back on M1, and the follower adds 2 to 7 dB more at rfout, most at the slow corners.

## Attempts

Each attempt ran the two-tone and gain benches at code 3 in a trial copy of the project, without mismatch. The figures are the IIP3 at the worst corner and the least top gain.

| Attempt | Worst IIP3 | Least top gain | Note |
|---|---|---|---|
| start, Rp 2 µm × 1.8 µm across the tank | −7.69 dBm (ff_hot) | 21.62 dB (ss_hot) | |
| Rp 0.9 µm long (tank 3 dB lower) | −4.75 dBm (ss_hot) | 18.84 dB (ff_hot) | −4.45 dBm at ss_cold |
| Rp 0.9 µm and the follower at 3.5 mA (Msink 270 µm) | −4.62 dBm (ss_hot) | 18.81 dB (ff_hot) | 0.54 mW more at tt for 0.1 to 0.35 dB |
| Rp 0.8 µm (kept) | −4.38 dBm (ss_hot) | 18.27 dB (ff_hot) | −4.03 dBm at ss_cold |
| Rp 0.6 µm | −3.55 dBm (ss_hot) | 16.92 dB (ff_hot) | gain 2 dB under its budget |

Each of the following moved the IIP3 at ss_hot by 0.35 dB or less against its own baseline. The first four were run with Rp 0.9 µm and, in the baseline and the change alike, vq raised by 60 mV, the last two with Rp 0.8 µm and nothing else changed: the cascode units 1.33 times wider (+0.25 dB, with 0.3 dB less gain), units at L = 0.4 µm (−0.2 dB), M1 at 15% more current (−0.1 dB), the follower's gate driven by an ideal copy of out so that it loads out linearly (+0.2 dB), vq 60 mV higher for more M1 headroom (+0.1 dB), and the follower's drain switch Msw removed (+0.1 dB). The follower's bulk on its own source raised the gain by 0.8 dB and the IIP3 not at all.

## Result

Rp is 2 µm × 0.8 µm. The IIP3 follows the tank gain almost dB for dB, so the output stage sets it, and no other lever bought more than 0.35 dB. The −4 dBm target is met at tt, ff_cold and ff_hot and missed by 0.38 dB at ss_hot and 0.03 dB at ss_cold on the trial runs, and by 0.47 and 0.16 dB on the model of the final circuit. A lower Rp would meet it at the cost of a top gain under 18 dB at ff_hot, 2 dB below its budget. iip3_top, judged on the model at −12 dBm, keeps about 8 dB of margin.

## Before and after

From the whole `signoff run signoff/kaolna.toml` in CI on clean clones, before on commit 3678f36 (Rp 1.8 µm) and after on commit 97903ea (Rp 0.8 µm, with lna_load and lna_buf drawn): the least top gain across the band, the worst noise figure at code 3, iip3_top (on the model) and the supply power at tt.

| Corner | Top gain | NF | iip3_top |
|---|---|---|---|
| tt | 23.17 → 19.38 dB | 1.92 → 2.04 dB | −6.95 → −2.86 dBm |
| ss_hot | 21.62 → 18.44 dB | 2.50 → 2.66 dB | −7.53 → −4.47 dBm |
| ss_cold | 22.88 → 19.65 dB | 1.56 → 1.64 dB | −7.38 → −4.16 dBm |
| ff_cold | 23.19 → 19.19 dB | 1.51 → 1.60 dB | −6.22 → −1.99 dBm |
| ff_hot | 22.22 → 18.21 dB | 2.39 → 2.55 dB | −7.57 → −2.79 dBm |

The supply power at tt is 12.14 mW in both. Drawing lna_buf cost about 0.1 dB of IIP3 at ss_hot (the drain-to-source capacitance of the follower's wiring), so the model reads −4.47 dBm there on the final circuit.

## With the pads and the whole core

The pads and ESD diodes on rfg, src and out, the coils re-centred with them (doc/notes/pads-esd.md) and the whole core extracted as drawn took the top gain down by another 0.5 to 2.2 dB, and the IIP3 rose with it. In the whole `signoff run signoff/kaolna.toml` of CI on a clean clone of commit cf3e277, iip3_top reads −1.25, −3.06, −2.77, −0.30 and −1.00 dBm at tt, ss_hot, ss_cold, ff_cold and ff_hot, so the −4 dBm target now holds at every corner, with 0.94 dB to spare at ss_hot. The least top gain there is 17.90, 17.39, 18.49, 17.41 and 16.66 dB, the worst NF 2.10, 2.76, 1.68, 1.64 and 2.64 dB, and the supply power at tt 12.04 mW.
