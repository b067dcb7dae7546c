# IIP3 sweep

Written by kaolna/sweep_record.py (make iip3-sweep) from a run on commit f5ca131 ("README: the crossings record's misses"), using the command

    signoff sim bench/iip3_sweep.toml sweep --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out build/signoff/iip3-sweep

The model of each corner is the table that `make model` fitted at that corner (build/model/). Every code is swept with two tones at 2120 and 2140 MHz, from −45 to −5 dBm available from 50 Ω each, in 1 dB steps. The transistors of the same corner are run at code 3 at three levels beside it. runs/iip3-sweep.csv holds every point.

Verdict: pass. The lowest extrapolated IIP3 at the top code is -7.54 dBm, against the iip3_top limit of at least -12 dBm.

## Extrapolated IIP3

IIP3 is extrapolated from the lower level of the model bench (code 3 at −40 dBm, the other codes at −35 dBm) as Pin + (Pfund − PIM3)/2, in dBm available from 50 Ω.

| Corner | Code 3 | Code 2 | Code 1 | Code 0 |
|---|---|---|---|---|
| tt | -6.90 | -1.72 | 1.91 | 4.02 |
| ss_hot | -7.44 | -3.32 | -1.33 | -0.57 |
| ss_cold | -7.35 | -2.64 | -0.05 | 1.05 |
| ff_cold | -6.21 | -0.83 | 3.82 | 7.17 |
| ff_hot | -7.54 | -1.79 | 2.54 | 5.36 |

## Top code

Output amplitudes of one fundamental and the mean IM3 product at rfout, and the IIP3 extrapolated from each level. Above about −20 dBm the cubic model compresses, so only the low levels extrapolate.

| Corner | Source | Pin (dBm) | Fundamental (mV) | IM3 (µV) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | model | -45 | 25.178 | 3.872 | -6.87 |
| tt | model | -40 | 44.729 | 21.905 | -6.90 |
| tt | model | -35 | 79.290 | 122.913 | -6.90 |
| tt | model | -30 | 139.593 | 690.962 | -6.95 |
| tt | model | -25 | 240.326 | 3885.377 | -7.09 |
| tt | model | -20 | 382.949 | 21838.850 | -7.56 |
| tt | model | -15 | 432.868 | 122825.300 | -9.53 |
| tt | model | -10 | 685.820 | 691048.100 | -10.03 |
| tt | model | -5 | 9163.112 | 3887271.000 | -1.28 |
| tt | transistor | -40 | 44.774 | 21.239 | -6.76 |
| tt | transistor | -35 | 79.436 | 125.967 | -7.00 |
| tt | transistor | -30 | 140.032 | 866.022 | -7.91 |
| ss_hot | model | -45 | 21.213 | 3.724 | -7.44 |
| ss_hot | model | -40 | 37.683 | 20.920 | -7.44 |
| ss_hot | model | -35 | 66.788 | 117.475 | -7.45 |
| ss_hot | model | -30 | 117.516 | 660.495 | -7.50 |
| ss_hot | model | -25 | 201.967 | 3714.129 | -7.65 |
| ss_hot | model | -20 | 320.316 | 20885.960 | -8.14 |
| ss_hot | model | -15 | 370.067 | 117320.600 | -10.01 |
| ss_hot | model | -10 | 982.004 | 659889.900 | -8.27 |
| ss_hot | model | -5 | 9205.173 | 3712788.000 | -1.06 |
| ss_hot | transistor | -40 | 37.888 | 20.494 | -7.33 |
| ss_hot | transistor | -35 | 67.162 | 119.331 | -7.50 |
| ss_hot | transistor | -30 | 118.093 | 758.195 | -8.08 |
| ss_cold | model | -45 | 25.297 | 4.353 | -7.36 |
| ss_cold | model | -40 | 44.939 | 24.416 | -7.35 |
| ss_cold | model | -35 | 79.651 | 137.144 | -7.36 |
| ss_cold | model | -30 | 140.166 | 771.104 | -7.41 |
| ss_cold | model | -25 | 240.976 | 4336.115 | -7.55 |
| ss_cold | model | -20 | 382.556 | 24383.210 | -8.04 |
| ss_cold | model | -15 | 440.558 | 137035.700 | -9.93 |
| ss_cold | model | -10 | 1098.765 | 770515.800 | -8.46 |
| ss_cold | model | -5 | 10671.590 | 4335296.000 | -1.09 |
| ss_cold | transistor | -40 | 45.150 | 23.850 | -7.23 |
| ss_cold | transistor | -35 | 80.066 | 139.781 | -7.42 |
| ss_cold | transistor | -30 | 140.848 | 956.791 | -8.32 |
| ff_cold | model | -45 | 26.241 | 3.423 | -6.16 |
| ff_cold | model | -40 | 46.624 | 19.489 | -6.21 |
| ff_cold | model | -35 | 82.690 | 109.238 | -6.21 |
| ff_cold | model | -30 | 145.811 | 613.947 | -6.24 |
| ff_cold | model | -25 | 252.351 | 3452.200 | -6.36 |
| ff_cold | model | -20 | 409.813 | 19419.470 | -6.76 |
| ff_cold | model | -15 | 512.593 | 109288.000 | -8.29 |
| ff_cold | model | -10 | 486.045 | 614529.900 | -11.02 |
| ff_cold | model | -5 | 7810.499 | 3456795.000 | -1.46 |
| ff_cold | transistor | -40 | 46.471 | 18.798 | -6.07 |
| ff_cold | transistor | -35 | 82.506 | 112.403 | -6.34 |
| ff_cold | transistor | -30 | 145.835 | 807.868 | -7.43 |
| ff_hot | model | -45 | 22.726 | 4.024 | -7.48 |
| ff_hot | model | -40 | 40.366 | 22.912 | -7.54 |
| ff_hot | model | -35 | 71.522 | 128.454 | -7.54 |
| ff_hot | model | -30 | 125.723 | 722.018 | -7.59 |
| ff_hot | model | -25 | 215.348 | 4059.946 | -7.75 |
| ff_hot | model | -20 | 336.816 | 22830.510 | -8.31 |
| ff_hot | model | -15 | 343.465 | 128404.000 | -10.73 |
| ff_hot | model | -10 | 925.409 | 722773.800 | -8.93 |
| ff_hot | model | -5 | 9954.063 | 4065297.000 | -1.11 |
| ff_hot | transistor | -40 | 40.244 | 22.072 | -7.39 |
| ff_hot | transistor | -35 | 71.410 | 132.355 | -7.68 |
| ff_hot | transistor | -30 | 125.959 | 895.919 | -8.52 |
