# Tank-capacitor fault no longer caught

The planted fault that enters the tank capacitor Ct 37.4 µm wide instead of 27.4 µm failed gain_top in the first release. After the noise-figure redesign raised the top gain by about 3 dB, the same slip left gain_top at 17.02 dB at ss_hot (trial run of the gain bench at the five corners on the schematic leaves), above the 16 dB limit, so the faults check would no longer have caught it.

Cause: the slip moves the tank below the band by a fixed amount, while the margin of gain_top grew from 2.4 dB to 5.6 dB.

Fix: the planted fault now enters Ct 47.4 µm wide (tests/faults/tank_cap_width.patch), which gives 13.35 dB at ss_hot in the same trial run and is caught in every whole run since commit 483aaee. The design itself is unchanged.
