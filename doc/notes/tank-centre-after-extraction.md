# Tank centre after extraction

## What was seen

With the drawn cells extracted (curves bench at tt, commit 7c2a387), the top-code gain at tt peaked at 2080 MHz instead of 2140 MHz. The band sat on the upper slope of the tank, so the gain fell by 0.46 dB across the band at tt and by 1.2 dB at ss_hot, where gain_top reached 17.50 dB.

## Cause

The extracted lna_steer adds about 45 fF at out (22 fF to vss and 23 fF to casc), and the tank had been tuned on the schematic with a 30 fF estimate for all of out.

## Fix

Ct is now 27.4 µm square instead of 28.5 µm, 5.5% less tank capacitance. On the circuit of commit 06e28f4, `signoff sim signoff/kaolna.toml gain --samples 0` with the extracted core gives 19.82 to 19.93 dB across the band at tt and 18.43 to 19.30 dB at ss_hot, so the worst band edge gained 0.9 dB. The top gain at tt is now about 1 dB above the plan's window of 18 to 19 dB. That costs output-stage IIP3, which the model rows judge.
