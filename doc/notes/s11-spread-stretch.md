# S11 spread across the codes

The spread of S11 over the four codes missed 1 dB in the first release (1.65 dB at tt). Codes 0 to 2 give almost the same input impedance; code 3 stands apart, about +2 to +4 Ω in reactance and −0.5 to −1 Ω in resistance.

Cause: in code 3 every unit feeds the tank and none dumps, so casc sees 1/(8·gm) + Z_T/(gm·r_o). In the other codes the dumping units, which look into vdd_dump, sit in parallel with the load group and roughly halve that. Through M1's Cgd the change at casc moves Zin in code 3 only. Where S11 is deep (−22 to −54 dB at tt) any such change is a large change in dB.

Attempts, each on the schematic leaves (trial decks, no mismatch):

| Attempt | Spread | What it cost |
|---|---|---|
| cascode units of 20 to 26 µm at L = 0.5 µm (higher gm·r_o) | 0.50 to 0.62 dB at ss_hot, 3.0 to 11 dB at tt | gain_range down to 16.8 dB at ss_hot, 0.1 dB of NF |
| Zin matched to 60 and 66 Ω at tt, so that the code-3 shift runs across the reflection rather than along it | 1.32 to 5.7 dB | S11 −12.8 dB at ff_cold at 66 Ω |
| the same with a lower tank impedance (Rp 1.2 µm) | 1.21 to 4.8 dB | 2 dB of gain |

The design keeps 50 Ω at tt and the 18 µm / 0.3 µm units, which meet the binding rows with the most margin. In the whole `signoff run signoff/kaolna.toml` on commit 5b815b3 its spread on the extracted core is at most 0.76 dB at ss_hot, 2.31 dB at ss_cold, 3.50 dB at ff_hot, 3.79 dB at ff_cold and 3.82 dB at tt, with S11 at −14.82 dB or better at every corner. The row is a stretch row, so it stays printed as missed with that figure. Meeting it needs a casc impedance that does not move with the code, for example a unit that always dumps in code 3 as well, which changes the gain steps and was not tried.
