# Interpolated alpha3

Written by kaolna/model_record.py (make model) from a run on commit cf3e277 ("Two ESD diodes in series on the up path of out, after one diode reached 10.66 uA at ff_hot on the whole extracted core; notes on the whole core and the series pair; README views"), using the command

    KAOLNA_MODEL_INTERPOLATION=1 signoff sim signoff/kaolna.toml model -j 3 --out build/signoff/model

The model card takes alpha3 of the patterns 7, 6, 5 and 3 (units k = 1 + gc0 + 2 gc1 + 4 gc2) as a straight line in k between the thermometer codes on either side, which have their own two-tone fits. Here each of those four patterns also has its own two-tone fit, with tones at 2140 and 2160 MHz at −40 and −35 dBm for 7, 6, 5 units and −35 and −30 dBm for 3 units, so you can judge the interpolation at every corner.

alpha3 is in 1/V², referred to the rfin voltage and given with its sign relative to alpha1 (negative where the pattern compresses), since the two-tone reading can turn both signs together. The difference is 20 log10 of the own alpha3 over the interpolated one. IIP3 is in dBm available from 50 Ω through the transistor Zin at the tones.

| Corner | k | gc2 gc1 gc0 | alpha3 below | alpha3 above | Interpolated | Own | Difference (dB) | IM3 slope | IIP3 interpolated / own |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 110 | -34.56 | -147.6 | -119.3 | -106.4 | -1.00 | 3.020 | -0.97 / -0.47 |
| tt | 6 | 101 | -34.56 | -147.6 | -91.07 | -75.32 | -1.65 | 3.013 | -0.50 / 0.33 |
| tt | 5 | 100 | -34.56 | -147.6 | -62.81 | -51.46 | -1.73 | 3.005 | 0.31 / 1.18 |
| tt | 3 | 010 | -11.49 | -34.56 | -23.03 | -20.96 | -0.81 | 3.030 | 2.54 / 2.95 |
| ss_hot | 7 | 110 | -70.14 | -238.8 | -196.7 | -180 | -0.77 | 3.016 | -2.81 / -2.44 |
| ss_hot | 6 | 101 | -70.14 | -238.8 | -154.5 | -133.8 | -1.25 | 3.013 | -2.42 / -1.80 |
| ss_hot | 5 | 100 | -70.14 | -238.8 | -112.3 | -96.91 | -1.28 | 3.016 | -1.81 / -1.18 |
| ss_hot | 3 | 010 | -28.78 | -70.14 | -49.46 | -46.99 | -0.45 | 3.029 | -0.33 / -0.12 |
| ss_cold | 7 | 110 | -55.77 | -226.6 | -183.9 | -163.3 | -1.03 | 3.021 | -2.48 / -1.97 |
| ss_cold | 6 | 101 | -55.77 | -226.6 | -141.2 | -116.3 | -1.68 | 3.025 | -2.02 / -1.19 |
| ss_cold | 5 | 100 | -55.77 | -226.6 | -98.49 | -80.51 | -1.75 | 3.022 | -1.26 / -0.39 |
| ss_cold | 3 | 010 | -20.95 | -55.77 | -38.36 | -35.62 | -0.64 | 3.038 | 0.72 / 1.03 |
| ff_cold | 7 | 110 | -22.37 | -102.5 | -82.45 | -73.8 | -0.96 | 3.026 | -0.03 / 0.46 |
| ff_cold | 6 | 101 | -22.37 | -102.5 | -62.43 | -51.65 | -1.65 | 3.013 | 0.44 / 1.28 |
| ff_cold | 5 | 100 | -22.37 | -102.5 | -42.4 | -34.38 | -1.82 | 3.003 | 1.29 / 2.21 |
| ff_cold | 3 | 010 | -6.71 | -22.37 | -14.54 | -12.93 | -1.02 | 3.033 | 3.79 / 4.31 |
| ff_hot | 7 | 110 | -26.62 | -122.5 | -98.51 | -86.49 | -1.13 | 3.022 | -0.71 / -0.13 |
| ff_hot | 6 | 101 | -26.62 | -122.5 | -74.55 | -60.56 | -1.81 | 3.022 | -0.21 / 0.70 |
| ff_hot | 5 | 100 | -26.62 | -122.5 | -50.59 | -40.33 | -1.97 | 3.040 | 0.66 / 1.65 |
| ff_hot | 3 | 010 | -7.81 | -26.62 | -17.22 | -15.36 | -0.99 | 3.036 | 3.20 / 3.71 |

## Failures

None: every corner and pattern has its own fit.
