# IIP3 sweep

Written by kaolna/sweep_record.py (make iip3-sweep) from a run on commit bc5b298 ("Follower switch fault carried into the lna_buf layout script; rfout fault patch follows the macro"), using the command

    signoff sim bench/iip3_sweep.toml sweep --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out build/signoff/iip3-sweep

The model of each corner is the table that `make model` fitted at that corner (build/model/). Every code is swept with two tones at 2140 and 2160 MHz, from −45 to −5 dBm available from 50 Ω each, in 1 dB steps. The transistors of the same corner are run at code 3 at three levels beside it. runs/iip3-sweep.csv holds every point.

Verdict: pass. The lowest extrapolated IIP3 at the top code is -4.48 dBm, against the iip3_top limit of at least -12 dBm.

## Extrapolated IIP3

IIP3 is extrapolated from the lower level of the model bench (code 3 at −40 dBm, the other codes at −35 dBm) as Pin + (Pfund − PIM3)/2, in dBm available from 50 Ω.

| Corner | Code 3 | Code 2 | Code 1 | Code 0 |
|---|---|---|---|---|
| tt | -2.86 | 0.91 | 3.30 | 4.53 |
| ss_hot | -4.48 | -1.87 | -0.76 | -0.35 |
| ss_cold | -4.16 | -0.81 | 0.77 | 1.37 |
| ff_cold | -2.00 | 2.33 | 5.99 | 8.28 |
| ff_hot | -2.79 | 1.35 | 4.34 | 6.26 |

## Top code

Output amplitudes of one fundamental and the mean IM3 product at rfout, and the IIP3 extrapolated from each level. The model holds where IM3 rises 3 dB per dB. Above about −20 dBm its cubic term outgrows the linear one and its output runs away from the transistors', which compress, so only the low levels extrapolate and the model is not a compression model.

| Corner | Source | Pin (dBm) | Fundamental (mV) | IM3 (µV) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | model | -45 | 16.047 | 0.980 | -2.86 |
| tt | model | -40 | 28.524 | 5.510 | -2.86 |
| tt | model | -35 | 50.661 | 30.987 | -2.87 |
| tt | model | -30 | 89.731 | 174.253 | -2.88 |
| tt | model | -25 | 157.553 | 979.894 | -2.94 |
| tt | model | -20 | 268.851 | 5510.348 | -3.12 |
| tt | model | -15 | 414.421 | 30987.040 | -3.74 |
| tt | model | -10 | 378.823 | 174294.600 | -6.63 |
| tt | model | -5 | 1340.155 | 980069.700 | -3.64 |
| tt | transistor | -40 | 28.471 | 5.435 | -2.81 |
| tt | transistor | -35 | 50.577 | 31.081 | -2.88 |
| tt | transistor | -30 | 89.637 | 185.936 | -3.17 |
| ss_hot | model | -45 | 13.970 | 1.238 | -4.48 |
| ss_hot | model | -40 | 24.828 | 6.964 | -4.48 |
| ss_hot | model | -35 | 44.071 | 39.159 | -4.49 |
| ss_hot | model | -30 | 77.919 | 220.210 | -4.51 |
| ss_hot | model | -25 | 136.017 | 1238.333 | -4.59 |
| ss_hot | model | -20 | 227.570 | 6963.675 | -4.86 |
| ss_hot | model | -15 | 324.225 | 39162.950 | -5.82 |
| ss_hot | model | -10 | 124.039 | 220256.700 | -12.49 |
| ss_hot | model | -5 | 2323.984 | 1238535.000 | -2.27 |
| ss_hot | transistor | -40 | 24.884 | 6.940 | -4.45 |
| ss_hot | transistor | -35 | 44.176 | 39.849 | -4.55 |
| ss_hot | transistor | -30 | 78.124 | 231.555 | -4.72 |
| ss_cold | model | -45 | 16.694 | 1.376 | -4.16 |
| ss_cold | model | -40 | 29.671 | 7.739 | -4.16 |
| ss_cold | model | -35 | 52.673 | 43.520 | -4.17 |
| ss_cold | model | -30 | 93.165 | 244.731 | -4.19 |
| ss_cold | model | -25 | 162.845 | 1376.227 | -4.27 |
| ss_cold | model | -20 | 273.682 | 7739.107 | -4.51 |
| ss_cold | model | -15 | 397.253 | 43522.260 | -5.40 |
| ss_cold | model | -10 | 203.423 | 244785.300 | -10.80 |
| ss_cold | model | -5 | 2466.648 | 1376456.000 | -2.47 |
| ss_cold | transistor | -40 | 29.708 | 7.722 | -4.15 |
| ss_cold | transistor | -35 | 52.752 | 43.976 | -4.21 |
| ss_cold | transistor | -30 | 93.361 | 260.824 | -4.46 |
| ff_cold | model | -45 | 16.799 | 0.841 | -1.99 |
| ff_cold | model | -40 | 29.864 | 4.728 | -2.00 |
| ff_cold | model | -35 | 53.052 | 26.590 | -2.00 |
| ff_cold | model | -30 | 94.034 | 149.526 | -2.01 |
| ff_cold | model | -25 | 165.492 | 840.847 | -2.06 |
| ff_cold | model | -20 | 284.577 | 4728.433 | -2.21 |
| ff_cold | model | -15 | 451.437 | 26590.060 | -2.70 |
| ff_cold | model | -10 | 495.559 | 149562.700 | -4.80 |
| ff_cold | model | -5 | 846.331 | 841003.900 | -4.97 |
| ff_cold | transistor | -40 | 29.719 | 4.620 | -1.92 |
| ff_cold | transistor | -35 | 52.808 | 26.444 | -2.00 |
| ff_cold | transistor | -30 | 93.677 | 158.680 | -2.29 |
| ff_hot | model | -45 | 14.378 | 0.864 | -2.79 |
| ff_hot | model | -40 | 25.558 | 4.859 | -2.79 |
| ff_hot | model | -35 | 45.393 | 27.326 | -2.80 |
| ff_hot | model | -30 | 80.406 | 153.665 | -2.81 |
| ff_hot | model | -25 | 141.210 | 864.121 | -2.87 |
| ff_hot | model | -20 | 241.129 | 4859.300 | -3.04 |
| ff_hot | model | -15 | 372.666 | 27325.960 | -3.65 |
| ff_hot | model | -10 | 346.993 | 153699.700 | -6.46 |
| ff_hot | model | -5 | 1158.217 | 864276.200 | -3.73 |
| ff_hot | transistor | -40 | 25.438 | 4.734 | -2.70 |
| ff_hot | transistor | -35 | 45.194 | 27.296 | -2.81 |
| ff_hot | transistor | -30 | 80.127 | 163.618 | -3.10 |
