# Transmit-band behaviour

Written by kaolna/txband_record.py (make tx-band) from a run on commit 8954064 ("Records and their configurations run the whole core; datasheet accepts a run left open on tool rows alone and says so; linearity target met at every corner; interpolation record on cf3e277"), using the command

    signoff sim bench/txband.toml txband --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/signoff/tx-band

The run took 5.5 minutes. Every corner ran and gave every figure.

The transistor-level macro runs at code 3 (gc0, gc1 and gc2 high, en high) in the bench fixture (bench/fixture.spice, bench/supplies.spice), driven from a 50 Ω source. The drawn cells (kaolna_core) are simulated from their extracted netlists. The transmitter tone is at 1950 MHz. Every tone is read from the window 20 to 120 ns of a transient with a 10 ps largest step, which holds a whole number of periods of every tone and product. The bias is checked with kaolna/opcheck.py before any figure.

| Corner | Temperature (°C) | vdd (V) | M1 (mA) | Follower (mA) | Gain at 1760 MHz (dB) | Gain at 1950 MHz (dB) | Gain at 2140 MHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1.2 | 5.948 | 3.001 | 13.13 | 16.40 | 17.97 |
| ss_hot | 105 | 1.08 | 5.996 | 3.006 | 13.70 | 16.97 | 17.61 |
| ss_cold | -40 | 1.08 | 5.779 | 3.015 | 14.46 | 17.71 | 18.64 |
| ff_cold | -40 | 1.32 | 5.921 | 2.975 | 12.26 | 15.46 | 17.63 |
| ff_hot | 105 | 1.32 | 6.099 | 2.971 | 11.58 | 14.82 | 16.84 |

The gains are small-signal AC gains from rfin to rfout.

## Out-of-band IIP3

Two tones at 1950 and 1760 MHz, equal in available power, make an IM3 product at 2140 MHz in the receive band. The product at rfout is referred to rfin through the small-signal gain at 2140 MHz and set against the tones at rfin, taken as (A1950² A1760)^(1/3) because the product grows with that combination. The IIP3 is the available power per tone at which the two would meet, Pavail + 10 log10(Atone / AIM3,referred), taken from the lower level of the first pair whose IM3 rises 3 ± 0.2 dB per dB. The pairs are tried in the order -35/-30, -40/-35, -30/-25, -45/-40 dBm per tone.

| Corner | Levels (dBm) | IM3 slope | IIP3 (dBm) |
|---|---|---|---|
| tt | -35/-30 | 3.028 | 1.21 |
| ss_hot | -35/-30 | 3.047 | -2.21 |
| ss_cold | -35/-30 | 3.046 | -1.05 |
| ff_cold | -35/-30 | 3.018 | 2.96 |
| ff_hot | -35/-30 | 3.032 | 1.80 |

Every level run, with the IIP3 that each gives on its own:

| Corner | Pavail (dBm) | 1950 MHz at rfin (mV) | 1760 MHz at rfin (mV) | IM3 at rfout (µV) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | -35 | 6.126 | 7.248 | 12.26 | 1.21 |
| tt | -30 | 10.890 | 12.888 | 70.06 | 1.14 |
| ss_hot | -35 | 5.569 | 6.724 | 23.70 | -2.21 |
| ss_hot | -30 | 9.894 | 11.953 | 136.91 | -2.33 |
| ss_cold | -35 | 5.925 | 6.985 | 21.57 | -1.05 |
| ss_cold | -30 | 10.531 | 12.418 | 124.56 | -1.17 |
| ff_cold | -35 | 6.623 | 7.702 | 8.48 | 2.96 |
| ff_cold | -30 | 11.776 | 13.696 | 48.21 | 2.91 |
| ff_hot | -35 | 6.312 | 7.501 | 9.71 | 1.80 |
| ff_hot | -30 | 11.222 | 13.337 | 55.61 | 1.72 |

Every pair tried:

| Corner | Levels (dBm) | IM3 slope | Cubic |
|---|---|---|---|
| tt | -35/-30 | 3.028 | yes |
| ss_hot | -35/-30 | 3.047 | yes |
| ss_cold | -35/-30 | 3.046 | yes |
| ff_cold | -35/-30 | 3.018 | yes |
| ff_hot | -35/-30 | 3.032 | yes |

## Blocker compression

A -50 dBm signal at 2140 MHz runs once alone and then under a blocker at 1950 MHz. The blocker rises in 3 dB steps from -30 dBm until the signal at rfout has lost 1 dB, then in 1 dB steps inside the last coarse step. The 1 dB blocker level is interpolated linearly in dB between the two fine steps around it.

| Corner | Signal alone at rfout (mV) | 1 dB blocker level (dBm) |
|---|---|---|
| tt | 7.7456 | -14.65 |
| ss_hot | 6.9842 | -16.82 |
| ss_cold | 8.3040 | -17.11 |
| ff_cold | 7.8994 | -13.57 |
| ff_hot | 6.8238 | -13.81 |

Every blocker level run:

| Corner | Blocker (dBm) | Signal at rfout (mV) | Gain change (dB) |
|---|---|---|---|
| tt | -30 | 7.7318 | -0.016 |
| tt | -27 | 7.7175 | -0.032 |
| tt | -24 | 7.6885 | -0.064 |
| tt | -21 | 7.6261 | -0.135 |
| tt | -18 | 7.4780 | -0.305 |
| tt | -15 | 7.0314 | -0.840 |
| tt | -14 | 6.6765 | -1.290 |
| tt | -12 | 5.2403 | -3.394 |
| ss_hot | -30 | 6.9575 | -0.033 |
| ss_hot | -27 | 6.9297 | -0.068 |
| ss_hot | -24 | 6.8733 | -0.139 |
| ss_hot | -21 | 6.7501 | -0.296 |
| ss_hot | -18 | 6.4539 | -0.686 |
| ss_hot | -17 | 6.2710 | -0.936 |
| ss_hot | -16 | 6.0173 | -1.294 |
| ss_hot | -15 | 5.6738 | -1.805 |
| ss_cold | -30 | 8.2791 | -0.026 |
| ss_cold | -27 | 8.2541 | -0.052 |
| ss_cold | -24 | 8.2010 | -0.108 |
| ss_cold | -21 | 8.0780 | -0.240 |
| ss_cold | -18 | 7.6690 | -0.691 |
| ss_cold | -17 | 7.3674 | -1.039 |
| ss_cold | -15 | 6.3976 | -2.265 |
| ff_cold | -30 | 7.8907 | -0.010 |
| ff_cold | -27 | 7.8817 | -0.019 |
| ff_cold | -24 | 7.8636 | -0.040 |
| ff_cold | -21 | 7.8255 | -0.082 |
| ff_cold | -18 | 7.7372 | -0.180 |
| ff_cold | -15 | 7.4647 | -0.492 |
| ff_cold | -14 | 7.2288 | -0.771 |
| ff_cold | -13 | 6.7963 | -1.306 |
| ff_cold | -12 | 6.1477 | -2.178 |
| ff_hot | -30 | 6.8139 | -0.013 |
| ff_hot | -27 | 6.8038 | -0.025 |
| ff_hot | -24 | 6.7829 | -0.052 |
| ff_hot | -21 | 6.7377 | -0.110 |
| ff_hot | -18 | 6.6327 | -0.247 |
| ff_hot | -15 | 6.3475 | -0.628 |
| ff_hot | -14 | 6.1444 | -0.911 |
| ff_hot | -13 | 5.8294 | -1.368 |
| ff_hot | -12 | 5.3886 | -2.051 |

## Failures

None.
