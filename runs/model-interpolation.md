# Interpolated alpha3

Written by kaolna/model_record.py (make model) from a run on commit bc5b298 ("Follower switch fault carried into the lna_buf layout script; rfout fault patch follows the macro"), using the command

    KAOLNA_MODEL_INTERPOLATION=1 signoff sim signoff/kaolna.toml model -j 3 --out build/signoff/model

The model card takes alpha3 of the patterns 7, 6, 5 and 3 (units k = 1 + gc0 + 2 gc1 + 4 gc2) as a straight line in k between the thermometer codes on either side, which have their own two-tone fits. Here each of those four patterns also has its own two-tone fit, with tones at 2140 and 2160 MHz at −40 and −35 dBm for 7, 6, 5 units and −35 and −30 dBm for 3 units, so you can judge the interpolation at every corner.

alpha3 is in 1/V², referred to the rfin voltage and given with its sign relative to alpha1 (negative where the pattern compresses), since the two-tone reading can turn both signs together. The difference is 20 log10 of the own alpha3 over the interpolated one. IIP3 is in dBm available from 50 Ω through the transistor Zin at the tones.

| Corner | k | gc2 gc1 gc0 | alpha3 below | alpha3 above | Interpolated | Own | Difference (dB) | IM3 slope | IIP3 interpolated / own |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 110 | -53.69 | -260.9 | -209.1 | -183.2 | -1.15 | 3.017 | -2.52 / -1.96 |
| tt | 6 | 101 | -53.69 | -260.9 | -157.3 | -125.8 | -1.94 | 3.009 | -2.00 / -1.03 |
| tt | 5 | 100 | -53.69 | -260.9 | -105.5 | -82.87 | -2.10 | 3.010 | -1.08 / -0.04 |
| tt | 3 | 010 | -15.82 | -53.69 | -34.76 | -30.92 | -1.02 | 3.032 | 1.59 / 2.10 |
| ss_hot | 7 | 110 | -105.3 | -378.8 | -310.4 | -280.2 | -0.89 | 3.016 | -4.19 / -3.76 |
| ss_hot | 6 | 101 | -105.3 | -378.8 | -242.1 | -205.8 | -1.41 | 3.016 | -3.78 / -3.09 |
| ss_hot | 5 | 100 | -105.3 | -378.8 | -173.7 | -147.1 | -1.44 | 3.014 | -3.12 / -2.41 |
| ss_hot | 3 | 010 | -41.85 | -105.3 | -73.58 | -69.41 | -0.51 | 3.030 | -1.50 / -1.25 |
| ss_cold | 7 | 110 | -85.17 | -370.3 | -299 | -262.7 | -1.12 | 3.018 | -3.84 / -3.29 |
| ss_cold | 6 | 101 | -85.17 | -370.3 | -227.7 | -183.8 | -1.86 | 3.017 | -3.34 / -2.43 |
| ss_cold | 5 | 100 | -85.17 | -370.3 | -156.4 | -124.9 | -1.96 | 3.012 | -2.52 / -1.55 |
| ss_cold | 3 | 010 | -30.28 | -85.17 | -57.73 | -53.01 | -0.74 | 3.037 | -0.32 / 0.04 |
| ff_cold | 7 | 110 | -33.95 | -192.7 | -153 | -131.8 | -1.30 | 3.035 | -1.67 / -1.01 |
| ff_cold | 6 | 101 | -33.95 | -192.7 | -113.3 | -88.34 | -2.16 | 3.025 | -1.11 / -0.03 |
| ff_cold | 5 | 100 | -33.95 | -192.7 | -73.64 | -55.7 | -2.43 | 3.023 | -0.09 / 1.13 |
| ff_cold | 3 | 010 | -7.441 | -33.95 | -20.7 | -17.49 | -1.46 | 3.047 | 3.24 / 3.98 |
| ff_hot | 7 | 110 | -41.4 | -222.4 | -177.1 | -149.5 | -1.48 | 3.049 | -2.45 / -1.71 |
| ff_hot | 6 | 101 | -41.4 | -222.4 | -131.9 | -101.1 | -2.31 | 3.043 | -1.91 / -0.75 |
| ff_hot | 5 | 100 | -41.4 | -222.4 | -86.64 | -65.12 | -2.48 | 3.041 | -0.92 / 0.33 |
| ff_hot | 3 | 010 | -10.6 | -41.4 | -26 | -22.56 | -1.23 | 3.037 | 2.14 / 2.77 |

## Failures

None: every corner and pattern has its own fit.
