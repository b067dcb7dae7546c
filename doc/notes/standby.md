# Standby and wake-up

With en low every bias branch of lna_bias is off and the follower is cut. The switches act on gates only, so no bias branch loses headroom to them:

| Switch | Action with en low |
|---|---|
| Mop | pulls vp, the gate of every PMOS copy, to vdd |
| Mtn, Mtp, Moc | open the gate of the NMOS copy Mnp from ibias and pull it to vss, so the bench current flows through the reference diode alone |
| Mog, Mob | hold vg and vbn at vss, so M1 and the follower sink are off |
| Msw (lna_buf) | opens the follower's drain from vdd, because the follower's gate sits at vdd through Ld and the sink alone cannot stop it from driving the mixer load |

The copy's gate is switched on Mnp (L = 4 µm) rather than on its cascode Mnc (L = 0.5 µm), because with Mnc's gate switched the cascode leaked 8 µA at ff_hot while Mnp held its drain at vss.

## Figures

From the standby and wake benches of the whole `signoff run signoff/kaolna.toml` in CI on commit 97903ea (lna_drv schematic, the other leaves extracted):

| Corner | Standby, bench current off | Beyond the bench current, with it on | V(ibias) in standby | Wake-up |
|---|---|---|---|---|
| tt | 0.042 µA | 0.045 µA | 0.471 V | 0.40 µs |
| ss_hot | 0.207 µA | 0.226 µA | 0.523 V | 0.52 µs |
| ss_cold | 0.001 µA | 0.001 µA | 0.505 V | 0.48 µs |
| ff_cold | 0.067 µA | 0.068 µA | 0.426 V | 0.32 µs |
| ff_hot | 3.56 µA | 3.64 µA | 0.442 V | 0.29 µs |

Most of the current at ff_hot is the sub-threshold leakage of M1, the follower's open switch and the PMOS copies. rfout rests at 2.2 mV or less. M1 settles last after en rises at every corner.

The top-code gain through a wake-up was recorded once at tt with a −40 dBm tone at 2140 MHz (bench/wake_tone.sp with every leaf from its schematic, on the circuit of commit c94285c, not a row): it is back within 0.1 dB of its final 22.60 dB 0.34 µs after the en edge.

## The other order

With en high first and the bench current arriving later (the wake bench with `--at order=1`, trial runs with every leaf from its schematic, on the circuit of commit c94285c), the bias settles 0.35, 0.43, 0.41 and 0.28 µs after the bench current's edge at tt, ss_hot, ss_cold and ff_cold. Before the bench current arrives the reference is dark but no switch is open, so the sink is off while the follower still conducts, and the follower drives 0.26 to 0.54 mA into the mixer load. At ff_hot leakage through the PMOS copies already sets M1 at 23 µA before the edge, so the bench refuses that run as not starting from standby. In a trial run without that check the bias settles 0.25 µs after the edge. A system that brings up en before the bias current must therefore expect the follower's current into the mixer during that interval.

## Cost in the signal path

No switch sits in M1's gate or source path. Msw (200 µm / 0.13 µm) carries the follower's 3 mA with 20 mV across it. In trial copies of commit a5d7e25 with every leaf from its schematic (gain and noise benches, no mismatch), with and without the switches, they cost at most 0.025 dB of top gain and 0.013 dB of noise figure, both at ss_hot (21.234 against 21.259 dB at 2110 MHz, 2.546 against 2.533 dB at 2170 MHz). The bias cell's switches alone change no figure by more than 0.001 dB.
