# Noise figure of 3 dB at ss_hot

The first release reached 3.45 dB at ss_hot (2.40 dB at tt). A .noise run at 2140 MHz with each device's contribution listed gave, at ss_hot, 22% of the output noise from Lg's loss, 38% from M1, 10% from the tank's damping resistor Rp, 6% from Ld's loss and 6% from the follower and its sink.

Attempts, each at ss_hot on the schematic leaves (trial decks, no mismatch), the cascode units of 24 µm / 0.5 µm that were tried first for headroom:

| Attempt | NF at ss_hot | What it cost |
|---|---|---|
| start (8 M1 instances of 10 fingers, Cex 22 µm) | 3.51 dB | |
| M1 current 15% higher (Mprep 1760 µm) | 3.43 dB | 1 mA of supply |
| M1 as 16 or 20 instances (gate resistance halved) | 3.36, 3.33 dB | a redrawn M1 row; 40 instances gave 3.43 dB |
| Rp 1.5, 2 and 3 times longer | 3.22, 3.16, 3.11 dB | gain_range down to 16.3 dB at ss_hot |
| Cex 30 and 40 µm (Lg 5.0 and 3.3 nH, retuned to 50 Ω) | 5.06, 7.32 dB | 4 and 7 dB of gain |
| Cex 15 µm (Lg 9.9 nH, Ls 0.57 nH, retuned to 50 Ω at tt) | 2.51 dB | none; gain up by 2.5 dB |

Cause: Cex in parallel with M1's Cgs lowers the input network's Q and the effective transconductance per capacitance, so a larger Cex with a smaller Lg cuts Lg's loss but leaves less voltage at M1's gate, and every later noise source counts more. The first release's Cex of 22 µm sat on the wrong side of that trade, and a smaller Lg alone could not repair it.

Fix: Cex 15 µm, Lg 9.9 nH, Ls 0.57 nH, M1 and its current unchanged. With the cascode units of 18 µm / 0.3 µm the schematic leaves gave 1.55 to 2.53 dB over the five corners in a trial run, and the whole `signoff run signoff/kaolna.toml` on commit 5b815b3 gives 1.50 to 2.49 dB on the extracted core (2.49 dB at ss_hot). The top gain rises to 21.64 to 23.75 dB, above the 18 to 19 dB of the gain budget, and iip3_top falls to −7.54 dBm at its worst corner (ff_hot), still 4.5 dB inside its limit. Cex 8 µm (Lg 13.6 nH) gave 2.56 dB with the steps down to 5.0 dB, so 15 µm is kept.
