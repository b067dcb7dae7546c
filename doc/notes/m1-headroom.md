# M1 at the edge of triode at ss_hot

In the first release M1 sat 38 mV above its own Vdsat at ss_hot at rest (Vds 0.286 V, Vdsat 0.248 V) and 11 mV during code changes. The operating-point check compared casc with a fixed 0.25 V, made for a Vdsat of 0.15 V, so it did not see it.

Cause: the cascode units of 12 µm / 0.3 µm ran at a VGS of 0.785 V at ss_hot with their gates on vq (1.08 V), which left casc at 0.294 V.

Attempts, on the schematic leaves at ss_hot (trial decks, no mismatch), casc and the gain range at ss_hot:

| Units | casc | gain_range | Steps |
|---|---|---|---|
| 12 µm / 0.3 µm (first release) | 0.294 V | 17.45 to 17.66 dB | 5.71 to 6.12 dB |
| 20, 24 and 26 µm / 0.5 µm | 0.338, 0.376, 0.391 V | down to 16.92 dB | 5.57 to 5.85 dB |
| 18 µm / 0.3 µm | 0.374 V | 17.05 to 17.35 dB | 5.60 to 5.97 dB |

The units at 0.5 µm have the output resistance the step budget asks for (28 times the tank impedance), but their larger drain-source capacitance feeds the off legs' signal to out at code 0, and gain_range lost 0.3 to 0.5 dB. The 18 µm / 0.3 µm units give nearly the same casc with the range of the first release, so the output-resistance budget is dropped in favour of the measured steps.

Fix: units of 18 µm / 0.3 µm (half devices of 9 µm, 2 fingers), the replica cascode Mrc widened to 14.4 µm to keep the units' density, and the operating-point check judges M1 against its own Vdsat (at least 0.1 V at rest) and the replica cascode against its own (at least 50 mV). In the whole `signoff run signoff/kaolna.toml` on commit 5b815b3 M1 sits 133 mV above its Vdsat at ss_hot at rest and at least 98.4 mV through every code change (m1_headroom), and the steps are 5.65 to 6.66 dB over every corner and sample (5.72 to 6.54 dB in the first release).
