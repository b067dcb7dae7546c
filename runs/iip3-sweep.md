# IIP3 sweep

Written by kaolna/sweep_record.py (make iip3-sweep) from a run on commit e8761d2 ("Review table: covering runs of R1 to R9; note on the model fault"), using the command

    signoff sim bench/iip3_sweep.toml sweep --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/signoff/iip3-sweep

The model of each corner is the table that `make model` fitted at that corner (build/model/). Every code is swept with two tones at 2120 and 2140 MHz, from −45 to −5 dBm available from 50 Ω each, in 1 dB steps. The transistors of the same corner are run at code 3 at three levels beside it. runs/iip3-sweep.csv holds every point.

Verdict: pass. The lowest extrapolated IIP3 at the top code is -4.41 dBm, against the iip3_top limit of at least -12 dBm.

## Extrapolated IIP3

IIP3 is extrapolated from the lower level of the model bench (code 3 at −40 dBm, the other codes at −35 dBm) as Pin + (Pfund − PIM3)/2, in dBm available from 50 Ω.

| Corner | Code 3 | Code 2 | Code 1 | Code 0 |
|---|---|---|---|---|
| tt | -2.39 | 1.87 | 4.63 | 5.85 |
| ss_hot | -4.41 | -1.61 | -0.56 | -0.18 |
| ss_cold | -3.84 | -0.17 | 1.40 | 1.98 |
| ff_cold | -1.16 | 3.31 | 6.97 | 9.01 |

## Top code

Output amplitudes of one fundamental and the mean IM3 product at rfout, and the IIP3 extrapolated from each level. Above about −20 dBm the cubic model compresses, so only the low levels extrapolate.

| Corner | Source | Pin (dBm) | Fundamental (mV) | IM3 (µV) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | model | -45 | 16.544 | 0.891 | -2.31 |
| tt | model | -40 | 29.409 | 5.094 | -2.39 |
| tt | model | -35 | 52.238 | 28.651 | -2.39 |
| tt | model | -30 | 92.564 | 160.849 | -2.40 |
| tt | model | -25 | 162.752 | 904.305 | -2.45 |
| tt | model | -20 | 278.998 | 5085.091 | -2.61 |
| tt | model | -15 | 437.551 | 28595.230 | -3.15 |
| tt | model | -10 | 449.030 | 160789.300 | -5.54 |
| tt | model | -5 | 1062.513 | 904527.400 | -4.30 |
| tt | transistor | -40 | 29.412 | 5.022 | -2.32 |
| tt | transistor | -35 | 52.259 | 28.846 | -2.42 |
| tt | transistor | -30 | 92.679 | 171.820 | -2.68 |
| ss_hot | model | -45 | 13.757 | 1.183 | -4.34 |
| ss_hot | model | -40 | 24.452 | 6.757 | -4.41 |
| ss_hot | model | -35 | 43.409 | 37.860 | -4.41 |
| ss_hot | model | -30 | 76.783 | 212.746 | -4.43 |
| ss_hot | model | -25 | 134.241 | 1196.232 | -4.50 |
| ss_hot | model | -20 | 225.847 | 6726.785 | -4.74 |
| ss_hot | model | -15 | 330.813 | 37818.930 | -5.58 |
| ss_hot | model | -10 | 277.796 | 212293.100 | -8.83 |
| ss_hot | model | -5 | 2337.962 | 1195123.000 | -2.09 |
| ss_hot | transistor | -40 | 24.564 | 6.688 | -4.35 |
| ss_hot | transistor | -35 | 43.610 | 37.823 | -4.38 |
| ss_hot | transistor | -30 | 77.139 | 218.582 | -4.52 |
| ss_cold | model | -45 | 16.619 | 1.258 | -3.79 |
| ss_cold | model | -40 | 29.540 | 7.148 | -3.84 |
| ss_cold | model | -35 | 52.451 | 40.067 | -3.83 |
| ss_cold | model | -30 | 92.831 | 225.153 | -3.85 |
| ss_cold | model | -25 | 162.598 | 1265.999 | -3.91 |
| ss_cold | model | -20 | 275.234 | 7119.090 | -4.13 |
| ss_cold | model | -15 | 412.231 | 40002.390 | -4.87 |
| ss_cold | model | -10 | 348.141 | 224795.900 | -8.10 |
| ss_cold | model | -5 | 2254.522 | 1265263.000 | -2.49 |
| ss_cold | transistor | -40 | 29.651 | 7.063 | -3.77 |
| ss_cold | transistor | -35 | 52.660 | 40.166 | -3.82 |
| ss_cold | transistor | -30 | 93.251 | 238.076 | -4.07 |
| ff_cold | model | -45 | 16.873 | 0.692 | -1.13 |
| ff_cold | model | -40 | 29.997 | 3.920 | -1.16 |
| ff_cold | model | -35 | 53.299 | 22.279 | -1.21 |
| ff_cold | model | -30 | 94.536 | 124.915 | -1.21 |
| ff_cold | model | -25 | 166.730 | 702.140 | -1.24 |
| ff_cold | model | -20 | 288.740 | 3948.177 | -1.36 |
| ff_cold | model | -15 | 470.111 | 22201.860 | -1.74 |
| ff_cold | model | -10 | 598.961 | 124994.700 | -3.19 |
| ff_cold | model | -5 | 681.884 | 702672.900 | -5.13 |
| ff_cold | transistor | -40 | 29.898 | 3.912 | -1.17 |
| ff_cold | transistor | -35 | 53.140 | 22.347 | -1.24 |
| ff_cold | transistor | -30 | 94.342 | 134.113 | -1.53 |
