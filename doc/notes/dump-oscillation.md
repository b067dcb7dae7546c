# Oscillation at 14 GHz on the extracted steering array

## What was seen

With the extracted lna_steer in the benches, the tran bench at tt refused the code 0 hold: its envelope moved by 0.3 dB from one cycle to the next. The spectrum of casc held a 13.7 GHz tone of about 40 mV that started at the change from code 1 to code 0 and lasted into the next hold. An AC scan of the impedance at casc showed a real part of −226 Ω at 14.0 GHz in code 0 and −37 Ω in code 1, and no negative part on the schematic.

## Cause

The extracted casc bus runs beside the out and vdd_dump buses, and couples 22.7 fF to each. In code 0 seven units steer into vdd_dump, which had nothing on chip but the drains, so its 1 nH bond wire and about 130 fF of drain and wiring capacitance resonate at 14 GHz. A common-gate stage with an inductive drain and a drain-to-source capacitor is a Colpitts oscillator, and casc showed its negative resistance.

## Fix

lna_load now also decouples vdd_dump with 15 pF of cap_cmim in series with a 5 Ω rsil, so the dump drains are at AC ground above 1.3 GHz. On the circuit of commit 14388de, `signoff sim signoff/kaolna.toml sp` gives a casc real part of 3.6 Ω or more from 1 to 40 GHz in every code at tt (3.2 Ω or more at the other corners), and `signoff sim signoff/kaolna.toml tran --corner tt,ff_cold` passes with step errors of 0.25 and 0.44 dB. The sp bench now scans casc up to 40 GHz in every code and prints no figure when its real part goes negative.
