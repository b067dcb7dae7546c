# Transmit-band behaviour

Written by kaolna/txband_record.py (make tx-band) from a run on commit acf49e3 ("Crossings and transmit-band records name the drawn cells from signoff/kaolna.toml"), using the command

    signoff sim bench/txband.toml txband --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/signoff/tx-band

The run took 7.4 minutes. Every corner ran and gave every figure.

The transistor-level macro runs at code 3 (gc0, gc1 and gc2 high, en high) in the bench fixture (bench/fixture.spice, bench/supplies.spice), driven from a 50 Ω source. The drawn cells (lna_input, lna_steer, lna_bias, lna_load, lna_buf) are simulated from their extracted netlists and the others from their schematics. The transmitter tone is at 1950 MHz. Every tone is read from the window 20 to 120 ns of a transient with a 10 ps largest step, which holds a whole number of periods of every tone and product. The bias is checked with kaolna/opcheck.py before any figure.

| Corner | Temperature (°C) | vdd (V) | M1 (mA) | Follower (mA) | Gain at 1760 MHz (dB) | Gain at 1950 MHz (dB) | Gain at 2140 MHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1.2 | 6.037 | 2.998 | 14.68 | 18.17 | 19.48 |
| ss_hot | 105 | 1.08 | 6.074 | 3.004 | 15.15 | 18.60 | 18.79 |
| ss_cold | -40 | 1.08 | 5.867 | 3.012 | 16.25 | 19.62 | 19.94 |
| ff_cold | -40 | 1.32 | 6.015 | 2.973 | 13.82 | 17.26 | 19.36 |
| ff_hot | 105 | 1.32 | 6.183 | 2.969 | 12.82 | 16.29 | 18.35 |

The gains are small-signal AC gains from rfin to rfout.

## Out-of-band IIP3

Two tones at 1950 and 1760 MHz, equal in available power, make an IM3 product at 2140 MHz in the receive band. The product at rfout is referred to rfin through the small-signal gain at 2140 MHz and set against the tones at rfin, taken as (A1950² A1760)^(1/3) because the product grows with that combination. The IIP3 is the available power per tone at which the two would meet, Pavail + 10 log10(Atone / AIM3,referred), taken from the lower level of the first pair whose IM3 rises 3 ± 0.2 dB per dB. The pairs are tried in the order -35/-30, -40/-35, -30/-25, -45/-40 dBm per tone.

| Corner | Levels (dBm) | IM3 slope | IIP3 (dBm) |
|---|---|---|---|
| tt | -35/-30 | 3.055 | -0.42 |
| ss_hot | -35/-30 | 3.052 | -3.92 |
| ss_cold | -35/-30 | 3.070 | -2.87 |
| ff_cold | -35/-30 | 3.060 | 1.73 |
| ff_hot | -35/-30 | 3.068 | 0.29 |

Every level run, with the IIP3 that each gives on its own:

| Corner | Pavail (dBm) | 1950 MHz at rfin (mV) | 1760 MHz at rfin (mV) | IM3 at rfout (µV) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | -35 | 6.050 | 7.372 | 21.20 | -0.42 |
| tt | -30 | 10.756 | 13.107 | 123.02 | -0.55 |
| ss_hot | -35 | 5.496 | 6.865 | 40.16 | -3.92 |
| ss_hot | -30 | 9.763 | 12.203 | 232.69 | -4.05 |
| ss_cold | -35 | 5.730 | 6.976 | 37.25 | -2.87 |
| ss_cold | -30 | 10.182 | 12.402 | 218.12 | -3.05 |
| ff_cold | -35 | 6.563 | 7.824 | 13.73 | 1.73 |
| ff_cold | -30 | 11.671 | 13.914 | 79.94 | 1.58 |
| ff_hot | -35 | 6.400 | 7.758 | 16.68 | 0.29 |
| ff_hot | -30 | 11.377 | 13.794 | 97.55 | 0.12 |

Every pair tried:

| Corner | Levels (dBm) | IM3 slope | Cubic |
|---|---|---|---|
| tt | -35/-30 | 3.055 | yes |
| ss_hot | -35/-30 | 3.052 | yes |
| ss_cold | -35/-30 | 3.070 | yes |
| ff_cold | -35/-30 | 3.060 | yes |
| ff_hot | -35/-30 | 3.068 | yes |

## Blocker compression

A -50 dBm signal at 2140 MHz runs once alone and then under a blocker at 1950 MHz. The blocker rises in 3 dB steps from -30 dBm until the signal at rfout has lost 1 dB, then in 1 dB steps inside the last coarse step. The 1 dB blocker level is interpolated linearly in dB between the two fine steps around it.

| Corner | Signal alone at rfout (mV) | 1 dB blocker level (dBm) |
|---|---|---|
| tt | 9.0457 | -16.58 |
| ss_hot | 7.9486 | -18.51 |
| ss_cold | 9.4815 | -18.90 |
| ff_cold | 9.4007 | -15.54 |
| ff_hot | 8.0544 | -15.67 |

Every blocker level run:

| Corner | Blocker (dBm) | Signal at rfout (mV) | Gain change (dB) |
|---|---|---|---|
| tt | -30 | 9.0203 | -0.024 |
| tt | -27 | 8.9941 | -0.050 |
| tt | -24 | 8.9387 | -0.103 |
| tt | -21 | 8.8119 | -0.227 |
| tt | -18 | 8.4669 | -0.574 |
| tt | -17 | 8.2240 | -0.827 |
| tt | -16 | 7.8392 | -1.243 |
| tt | -15 | 7.2128 | -1.967 |
| ss_hot | -30 | 7.9031 | -0.050 |
| ss_hot | -27 | 7.8563 | -0.101 |
| ss_hot | -24 | 7.7571 | -0.212 |
| ss_hot | -21 | 7.5318 | -0.468 |
| ss_hot | -20 | 7.3979 | -0.624 |
| ss_hot | -19 | 7.2121 | -0.845 |
| ss_hot | -18 | 6.9540 | -1.161 |
| ss_cold | -30 | 9.4387 | -0.039 |
| ss_cold | -27 | 9.3941 | -0.080 |
| ss_cold | -24 | 9.2961 | -0.171 |
| ss_cold | -21 | 9.0244 | -0.429 |
| ss_cold | -20 | 8.8143 | -0.634 |
| ss_cold | -19 | 8.4937 | -0.956 |
| ss_cold | -18 | 8.0497 | -1.422 |
| ff_cold | -30 | 9.3845 | -0.015 |
| ff_cold | -27 | 9.3680 | -0.030 |
| ff_cold | -24 | 9.3334 | -0.062 |
| ff_cold | -21 | 9.2546 | -0.136 |
| ff_cold | -18 | 9.0345 | -0.345 |
| ff_cold | -17 | 8.8714 | -0.503 |
| ff_cold | -16 | 8.6004 | -0.773 |
| ff_cold | -15 | 8.1256 | -1.266 |
| ff_hot | -30 | 8.0356 | -0.020 |
| ff_hot | -27 | 8.0162 | -0.041 |
| ff_hot | -24 | 7.9751 | -0.086 |
| ff_hot | -21 | 7.8825 | -0.187 |
| ff_hot | -18 | 7.6513 | -0.446 |
| ff_hot | -17 | 7.5041 | -0.615 |
| ff_hot | -16 | 7.2871 | -0.870 |
| ff_hot | -15 | 6.9581 | -1.271 |

## Failures

None.
