# IIP3 sweep

Written by kaolna/sweep_record.py (make iip3-sweep) from a run on commit 8954064 ("Records and their configurations run the whole core; datasheet accepts a run left open on tool rows alone and says so; linearity target met at every corner; interpolation record on cf3e277"), using the command

    signoff sim bench/iip3_sweep.toml sweep --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out build/signoff/iip3-sweep

The model of each corner is the table that `make model` fitted at that corner (build/model/). Every code is swept with two tones at 2140 and 2160 MHz, from −45 to −5 dBm available from 50 Ω each, in 1 dB steps. The transistors of the same corner are run at code 3 at three levels beside it. runs/iip3-sweep.csv holds every point.

Verdict: pass. The lowest extrapolated IIP3 at the top code is -3.06 dBm, against the iip3_top limit of at least -12 dBm.

## Extrapolated IIP3

IIP3 is extrapolated from the lower level of the model bench (code 3 at −40 dBm, the other codes at −35 dBm) as Pin + (Pfund − PIM3)/2, in dBm available from 50 Ω.

| Corner | Code 3 | Code 2 | Code 1 | Code 0 |
|---|---|---|---|---|
| tt | -1.26 | 1.99 | 3.88 | 4.71 |
| ss_hot | -3.06 | -0.67 | 0.34 | 0.70 |
| ss_cold | -2.77 | 0.29 | 1.65 | 2.12 |
| ff_cold | -0.30 | 3.15 | 5.47 | 6.39 |
| ff_hot | -1.00 | 2.53 | 4.96 | 6.25 |

## Top code

Output amplitudes of one fundamental and the mean IM3 product at rfout, and the IIP3 extrapolated from each level. The model holds where IM3 rises 3 dB per dB. Above about −20 dBm its cubic term outgrows the linear one and its output runs away from the transistors', which compress, so only the low levels extrapolate and the model is not a compression model.

| Corner | Source | Pin (dBm) | Fundamental (mV) | IM3 (µV) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | model | -45 | 13.765 | 0.581 | -1.26 |
| tt | model | -40 | 24.471 | 3.269 | -1.26 |
| tt | model | -35 | 43.479 | 18.383 | -1.26 |
| tt | model | -30 | 77.105 | 103.377 | -1.27 |
| tt | model | -25 | 135.919 | 581.333 | -1.31 |
| tt | model | -20 | 234.985 | 3269.073 | -1.43 |
| tt | model | -15 | 380.092 | 18383.380 | -1.84 |
| tt | model | -10 | 463.435 | 103403.400 | -3.48 |
| tt | model | -5 | 370.727 | 581443.900 | -6.96 |
| tt | transistor | -40 | 24.443 | 3.235 | -1.22 |
| tt | transistor | -35 | 43.436 | 18.453 | -1.28 |
| tt | transistor | -30 | 77.070 | 107.976 | -1.46 |
| ss_hot | model | -45 | 12.308 | 0.787 | -3.06 |
| ss_hot | model | -40 | 21.877 | 4.428 | -3.06 |
| ss_hot | model | -35 | 38.853 | 24.901 | -3.07 |
| ss_hot | model | -30 | 68.804 | 140.027 | -3.09 |
| ss_hot | model | -25 | 120.734 | 787.431 | -3.14 |
| ss_hot | model | -20 | 205.599 | 4428.051 | -3.33 |
| ss_hot | model | -15 | 314.436 | 24900.930 | -3.99 |
| ss_hot | model | -10 | 271.306 | 140061.400 | -7.13 |
| ss_hot | model | -5 | 1136.140 | 787568.200 | -3.41 |
| ss_hot | transistor | -40 | 21.925 | 4.426 | -3.05 |
| ss_hot | transistor | -35 | 38.943 | 25.247 | -3.12 |
| ss_hot | transistor | -30 | 68.981 | 147.296 | -3.29 |
| ss_cold | model | -45 | 14.677 | 0.878 | -2.77 |
| ss_cold | model | -40 | 26.090 | 4.936 | -2.77 |
| ss_cold | model | -35 | 46.338 | 27.755 | -2.77 |
| ss_cold | model | -30 | 82.082 | 156.078 | -2.79 |
| ss_cold | model | -25 | 144.160 | 877.691 | -2.85 |
| ss_cold | model | -20 | 246.211 | 4935.620 | -3.02 |
| ss_cold | model | -15 | 380.779 | 27755.080 | -3.63 |
| ss_cold | model | -10 | 356.222 | 156117.500 | -6.42 |
| ss_cold | model | -5 | 1171.052 | 877846.800 | -3.75 |
| ss_cold | transistor | -40 | 26.100 | 4.918 | -2.75 |
| ss_cold | transistor | -35 | 46.365 | 27.926 | -2.80 |
| ss_cold | transistor | -30 | 82.175 | 163.638 | -2.99 |
| ff_cold | model | -45 | 14.125 | 0.479 | -0.30 |
| ff_cold | model | -40 | 25.112 | 2.694 | -0.30 |
| ff_cold | model | -35 | 44.625 | 15.149 | -0.31 |
| ff_cold | model | -30 | 79.181 | 85.191 | -0.32 |
| ff_cold | model | -25 | 139.821 | 479.061 | -0.35 |
| ff_cold | model | -20 | 243.108 | 2693.961 | -0.45 |
| ff_cold | model | -15 | 401.197 | 15149.320 | -0.77 |
| ff_cold | model | -10 | 538.432 | 85208.600 | -1.99 |
| ff_cold | model | -5 | 26.713 | 479155.300 | -17.54 |
| ff_cold | transistor | -40 | 25.026 | 2.649 | -0.25 |
| ff_cold | transistor | -35 | 44.481 | 15.094 | -0.31 |
| ff_cold | transistor | -30 | 78.975 | 88.277 | -0.48 |
| ff_hot | model | -45 | 12.180 | 0.485 | -1.00 |
| ff_hot | model | -40 | 21.654 | 2.728 | -1.00 |
| ff_hot | model | -35 | 38.475 | 15.342 | -1.01 |
| ff_hot | model | -30 | 68.243 | 86.273 | -1.02 |
| ff_hot | model | -25 | 120.358 | 485.148 | -1.05 |
| ff_hot | model | -20 | 208.426 | 2728.186 | -1.17 |
| ff_hot | model | -15 | 339.129 | 15341.770 | -1.55 |
| ff_hot | model | -10 | 425.830 | 86293.700 | -3.07 |
| ff_hot | model | -5 | 239.420 | 485239.500 | -8.07 |
| ff_hot | transistor | -40 | 21.589 | 2.684 | -0.94 |
| ff_hot | transistor | -35 | 38.370 | 15.325 | -1.01 |
| ff_hot | transistor | -30 | 68.105 | 90.389 | -1.23 |
