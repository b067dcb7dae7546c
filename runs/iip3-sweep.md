# IIP3 sweep

Written by kaolna/sweep_record.py (make iip3-sweep) from a run on commit e9c5784 ("README: the behavioural model, its table and make iip3-sweep; time limits of the model and sweep benches"), using the command

    signoff sim bench/iip3_sweep.toml sweep --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/signoff/iip3-sweep

The model of each corner is the table that `make model` fitted at that corner (build/model/). Every code is swept with two tones at 2120 and 2140 MHz, from −45 to −5 dBm available from 50 Ω each, in 1 dB steps. The transistors of the same corner are run at code 3 at three levels beside it. runs/iip3-sweep.csv holds every point.

Verdict: pass. The lowest extrapolated IIP3 at the top code is -3.89 dBm, against the iip3_top limit of at least -12 dBm.

## Extrapolated IIP3

IIP3 is extrapolated from the lower level of the model bench (code 3 at −40 dBm, the other codes at −35 dBm) as Pin + (Pfund − PIM3)/2, in dBm available from 50 Ω.

| Corner | Code 3 | Code 2 | Code 1 | Code 0 |
|---|---|---|---|---|
| tt | -2.24 | 2.08 | 4.87 | 6.07 |
| ss_hot | -3.89 | -1.21 | -0.22 | 0.11 |
| ss_cold | -3.35 | 0.18 | 1.69 | 2.22 |
| ff_cold | -1.22 | 3.44 | 7.21 | 9.46 |

## Top code

Output amplitudes of one fundamental and the mean IM3 product at rfout, and the IIP3 extrapolated from each level. Above about −20 dBm the cubic model compresses, so only the low levels extrapolate.

| Corner | Source | Pin (dBm) | Fundamental (mV) | IM3 (µV) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | model | -45 | 15.996 | 0.834 | -2.17 |
| tt | model | -40 | 28.435 | 4.766 | -2.24 |
| tt | model | -35 | 50.511 | 26.821 | -2.25 |
| tt | model | -30 | 89.517 | 150.559 | -2.26 |
| tt | model | -25 | 157.466 | 846.447 | -2.30 |
| tt | model | -20 | 270.350 | 4759.728 | -2.46 |
| tt | model | -15 | 426.480 | 26760.500 | -2.98 |
| tt | model | -10 | 456.287 | 150441.800 | -5.18 |
| tt | model | -5 | 975.877 | 846343.600 | -4.38 |
| tt | transistor | -40 | 28.475 | 4.738 | -2.21 |
| tt | transistor | -35 | 50.594 | 26.763 | -2.23 |
| tt | transistor | -30 | 89.728 | 158.546 | -2.47 |
| ss_hot | model | -45 | 12.976 | 0.987 | -3.81 |
| ss_hot | model | -40 | 23.064 | 5.652 | -3.89 |
| ss_hot | model | -35 | 40.956 | 31.680 | -3.88 |
| ss_hot | model | -30 | 72.499 | 177.989 | -3.90 |
| ss_hot | model | -25 | 127.062 | 1000.784 | -3.96 |
| ss_hot | model | -20 | 215.558 | 5627.716 | -4.17 |
| ss_hot | model | -15 | 326.491 | 31646.160 | -4.86 |
| ss_hot | model | -10 | 329.611 | 177526.200 | -7.31 |
| ss_hot | model | -5 | 1895.158 | 999865.300 | -2.22 |
| ss_hot | transistor | -40 | 23.195 | 5.601 | -3.83 |
| ss_hot | transistor | -35 | 41.186 | 31.637 | -3.85 |
| ss_hot | transistor | -30 | 72.895 | 182.308 | -3.98 |
| ss_cold | model | -45 | 15.567 | 1.050 | -3.29 |
| ss_cold | model | -40 | 27.670 | 5.978 | -3.35 |
| ss_cold | model | -35 | 49.142 | 33.502 | -3.34 |
| ss_cold | model | -30 | 87.032 | 188.238 | -3.35 |
| ss_cold | model | -25 | 152.766 | 1058.416 | -3.41 |
| ss_cold | model | -20 | 260.462 | 5951.775 | -3.59 |
| ss_cold | model | -15 | 401.442 | 33442.340 | -4.21 |
| ss_cold | model | -10 | 414.315 | 187850.400 | -6.57 |
| ss_cold | model | -5 | 1830.566 | 1057676.000 | -2.62 |
| ss_cold | transistor | -40 | 27.808 | 5.910 | -3.27 |
| ss_cold | transistor | -35 | 49.395 | 33.566 | -3.32 |
| ss_cold | transistor | -30 | 87.506 | 197.028 | -3.52 |
| ff_cold | model | -45 | 16.591 | 0.688 | -1.18 |
| ff_cold | model | -40 | 29.495 | 3.907 | -1.22 |
| ff_cold | model | -35 | 52.405 | 22.215 | -1.27 |
| ff_cold | model | -30 | 92.940 | 124.594 | -1.27 |
| ff_cold | model | -25 | 163.862 | 700.384 | -1.31 |
| ff_cold | model | -20 | 283.459 | 3938.411 | -1.43 |
| ff_cold | model | -15 | 459.569 | 22147.320 | -1.83 |
| ff_cold | model | -10 | 569.998 | 124678.400 | -3.40 |
| ff_cold | model | -5 | 562.140 | 700813.500 | -5.96 |
| ff_cold | transistor | -40 | 29.426 | 3.927 | -1.25 |
| ff_cold | transistor | -35 | 52.300 | 22.122 | -1.26 |
| ff_cold | transistor | -30 | 92.841 | 132.249 | -1.54 |
