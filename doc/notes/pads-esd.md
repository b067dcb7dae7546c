# Pads and ESD on rfg, src and out

The three pins that leave the chip for the coils (rfg, src and out) each end in a bondpad with the kit's 2 kV ESD pair inside kaolna_core: diodevdd_2kv from the pad to vdd and diodevss_2kv from vss to the pad (sg13g2_esd.lib, included through `[spice] include` in signoff/kaolna.toml, since signoff's model header loads only the kit's corner libraries and the empty bondpad model). The diodes of out return to vdd. out sits at vdd through Ld, so its upper diode conducts on the positive peaks of the swing, and vdd is the supply that the tank's signal current already returns to.

spice/kaolna_core.spice holds everything on the chip: the six leaves and the ESD diodes. spice/kaolna_lna.spice is kaolna_core plus the three off-chip coils, and the benches take kaolna_core from signoff, which hands them its own extracted netlist. A probe into the chip therefore names the core instance, as in `@n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]` and `v(xdut.xcore.casc)`. rfg, src and out are nodes of kaolna_lna, so `v(xdut.src)` and `v(xdut.out)` keep their names.

## Pad capacitance

The kit's bondpad model (sg13g2_bondpad.lib) is an empty placeholder, so each pad is a capacitor to vss (`Cpadrfg`, `Cpadsrc`, `Cpadout`) of 20 fF. The value is an estimate from Magic's extraction of the kit's bondpad generator with the per-area and perimeter capacitances of ihp-sg13g2.tech. A 60 µm octagon extracts as follows:

| Metals of the pad (`depth`) | Capacitance to substrate |
|---|---|
| TopMetal2 only (1) | 15.8 fF |
| TopMetal2 and a TopMetal1 ring (2) | 31.0 fF |
| TopMetal2 down to Metal3 (5) | 65.8 fF |

The pad is planned as a 60 µm octagon on TopMetal2 alone, which a wire bond or an RF probe needs (an opening of 55.8 µm) and which has the least capacitance, and the 20 fF include an estimated 4 fF for the strap from the pad down to the diodes. The figures in the next section used that estimate. The pad is now drawn as such an octagon in kaolna_core, the whole-core extraction carries its capacitance and its routes, and the estimated capacitors are gone from the schematic. The ESD pair adds about 55 fF at 0 V from the kit's model, and the route estimates stay as they were (30 fF at rfg and out, 20 fF at src).

## Re-centred match

The added capacitance at rfg lowers the real part of the input impedance and adds to its reactance, and the capacitance at out pulls the tank centre down. The coils alone restore the match, so Cex and Ct are unchanged:

| Coil | Before | With pads and ESD |
|---|---|---|
| Lg | 9.9 nH | 8.8 nH |
| Ls | 0.57 nH | 0.78 nH |
| Ld | 3.7 nH | 3.45 nH |

Ld centres the tank at 2140 MHz at tt again. Lg and Ls trade the noise figure at ss_hot against S11 at ff_cold, where the input reactance is lowest. A smaller Lg cuts the loss of Lg and the noise figure, and moves the input off its power match at the fast corners:

| Lg | Ls | NF at ss_hot | S11 at ss_hot | S11 at ff_cold |
|---|---|---|---|---|
| 9.0 nH | 0.82 nH | 2.85 dB | −18.6 dB | |
| 8.8 nH | 0.82 nH | 2.82 dB | −20.0 dB | |
| 8.8 nH | 0.78 nH | 2.80 dB | −18.8 dB | −14.5 dB |
| 8.8 nH | 0.72 nH | 2.78 dB | −17.2 dB | |
| 8.4 nH | 0.72 nH | 2.72 dB | −16.3 dB | −12.4 dB |
| 8.2 nH | 0.65 nH | 2.67 dB | −14.3 dB | |

Lg 8.8 nH and Ls 0.78 nH keep S11 at −14 dB or better at every corner, as the S11 budget of the architecture asks, and leave 0.2 dB to the 3 dB noise stretch row at ss_hot.

The figures below are the least top gain over the band, the worst noise figure at the top code over the band and the worst S11 over the band and the four codes, at each corner without mismatch:

| Corner | Without pads: gain, NF, S11 | Pads and ESD, coils unchanged | Pads and ESD, re-centred |
|---|---|---|---|
| tt | 19.38 dB, 2.04 dB, −19.6 dB | 18.71 dB, 2.19 dB, −13.7 dB | 18.08 dB, 2.12 dB, −18.4 dB |
| ss_hot | 18.44 dB, 2.66 dB, −18.1 dB | 16.92 dB, 2.94 dB, −10.6 dB | 17.35 dB, 2.80 dB, −18.8 dB |
| ss_cold | 19.65 dB, 1.64 dB, −21.3 dB | 18.59 dB, 1.79 dB, −12.1 dB | 18.51 dB, 1.70 dB, −22.5 dB |
| ff_cold | 19.19 dB, 1.60 dB, −14.8 dB | 19.59 dB, 1.67 dB, −18.0 dB | 17.70 dB, 1.65 dB, −14.5 dB |
| ff_hot | 18.21 dB, 2.54 dB, −15.0 dB | 18.24 dB, 2.69 dB, −15.1 dB | 16.93 dB, 2.66 dB, −15.3 dB |

In the re-centred circuit the steps stay within 5.77 to 6.27 dB, the range within 17.53 to 17.90 dB and μ at 1.516 or more (ss_hot). The S11 spread stretch row stays missed except at ss_hot (0.99 dB). A .noise run at 2140 MHz and ss_hot with each device's contribution listed (Lg 8.8 nH, Ls 0.82 nH) puts the noise of the six ESD diodes at about 0.2% of the output noise, so the rise in NF comes from the match and the lower tank gain, not from the diodes. The top gain loses 0.7 to 1.5 dB, most at ff_hot, where it is 0.93 dB above the gain_top limit. Most of that loss comes from the smaller Ld, whose loss resistance at Q 10 sets the tank's impedance. A tank capacitor Ct smaller by the added capacitance at out would let Ld stay at 3.7 nH and win back about 0.6 dB; that was not tried.

Every figure comes from `signoff sim signoff/kaolna.toml BENCH --corner C --samples 0` (BENCH sp, noise and gain), one bench at one corner, on the working tree over commit 54550b0 with lna_drv from its schematic. The first column is that commit as it stands.

## On the whole extracted core

Once the core was drawn whole, the pads, the routes and the ESD diodes came from its own extracted netlist instead of the estimates above. The whole `signoff run signoff/kaolna.toml` of CI on a clean clone of commit cf3e277 gives, at the same coils, the least top gain, the worst top-code NF and the worst S11 at each corner:

| Corner | Estimated pads and routes | Whole extracted core |
|---|---|---|
| tt | 18.08 dB, 2.12 dB, −18.4 dB | 17.90 dB, 2.10 dB, −17.2 dB |
| ss_hot | 17.35 dB, 2.80 dB, −18.8 dB | 17.39 dB, 2.76 dB, −19.9 dB |
| ss_cold | 18.51 dB, 1.70 dB, −22.5 dB | 18.49 dB, 1.68 dB, −21.2 dB |
| ff_cold | 17.70 dB, 1.65 dB, −14.5 dB | 17.41 dB, 1.64 dB, −13.4 dB |
| ff_hot | 16.93 dB, 2.66 dB, −15.3 dB | 16.66 dB, 2.64 dB, −14.3 dB |

The extraction moved the top gain by at most 0.29 dB (ff_cold and ff_hot), the NF by 0.04 dB and S11 by about 1 dB, so the match was not re-centred again. Every row stays met. The gain at ff_hot keeps 0.66 dB above the gain_top limit, and S11 at ff_cold 3.4 dB below its limit, though no longer the −14 dB of the S11 budget. A smaller Ct, which would let Ld go back to 3.7 nH, is the lever for both if a later change eats into them.

## Diode current at compression

The esd bench (bench/esd.sp, kaolna/post_esd.py) drives the top code with one tone at 2140 MHz from 50 Ω. It steps the available power up from −25 dBm by 1 dB, at most 26 levels, and reads the gain from the 2140 MHz Fourier component of rfout over 10 to 60 ns. It stops at the first level 1 dB below the gain of the first level, interpolates the 1 dB compression level between the last two, and runs again at that level. The project row esd_out_peak is the peak over the same window of the current that the diode from out to vdd conducts.

The kit's diode reports as `id` the conducted current plus the current that charges its junction capacitance, and the latter is hundreds of µA at 2140 MHz whether or not the junction conducts. The bench therefore takes `id` less `capcur`. Both probes are set once at the top of the deck's control block and name the diode instance by its path in kaolna_core, which the core's own extracted netlist keeps (layout/core_join.py).

| Corner | 1 dB compression | out above vdd | Diode current |
|---|---|---|---|
| tt | −12.75 dBm | 0.600 V | 0.094 µA |
| ss_hot | −13.40 dBm | 0.483 V | 0.34 µA |
| ss_cold | −14.42 dBm | 0.531 V | 0.0001 µA |
| ff_cold | −12.14 dBm | 0.674 V | 0.007 µA |
| ff_hot | −11.79 dBm | 0.589 V | 7.49 µA |

With the leaves extracted alone and the routes estimated, the single 2 kV diode stayed below the 10 µA limit at every corner, ff_hot binding with 2.5 µA to spare, since the current rises steeply with temperature. On the whole extracted core it reached 10.66 µA at ff_hot, so the up path became two diodes in series (next section). The row is judged at every corner, and the bench gives `as_printed` for its figure, because signoff would otherwise take the tiny currents of the cold corners for a unit slip.

One run of the bench takes 3.0 to 3.3 minutes at every corner on one thread. The figures come from `signoff sim signoff/kaolna.toml esd --corner C --samples 0` on the same working tree.

## Two diodes in series on out

On the whole extracted core, the single diodevdd_2kv from out to vdd conducts 10.66 µA at ff_hot, with out 0.601 V above vdd at its peaks, which misses the 10 µA of esd_out_peak. The up path of out is therefore two diodevdd_2kv in series. Xesdoutup1 has its PAD on out and its VDD on the inner net esdout_mid, and Xesdoutup2 has its PAD on esdout_mid and its VDD on vdd. Both have VSS on vss. The down diode of out and the pairs of rfg and src are unchanged. Each diode now takes only part of the swing above vdd, so the conducted current at the peaks falls about ninefold at ff_hot.

In layout/kaolna_core.tcl the out pair sits 15 µm lower beside its pad, and Xesdoutup2 is placed 39 µm above Xesdoutup1 in the same column (proc series_diode). The VDD fingers of Xesdoutup1 rise on metal4 to the PAD fingers of Xesdoutup2, so the n-well ring of Xesdoutup1 is on esdout_mid instead of vdd. A label names that route esdout_mid in the extraction, and layout/core_join.py puts both diodes back on it. The lower pair brings the TopMetal2 lift of out beside a cut corner of the pad, so the lift first runs up and enters the pad on its straight side. The core keeps its 522 × 454.44 µm outline.

bench/esd.sp probes both diodes. Next to the row's figure (i_esd), esd_p1db.txt holds the conducted current of Xesdoutup2 (i_esd_vdd_side) and esdout_mid above vdd (v_inner_above). Every value below is the peak over 10 to 60 ns at the 1 dB compression level:

| Corner | out above vdd | esdout_mid above vdd | Xesdoutup1 (esd_out_peak) | Xesdoutup2 |
|---|---|---|---|---|
| tt | 0.616 V | 0.144 V | 0.0019 µA | 0.000003 µA |
| ff_hot | 0.607 V | 0.118 V | 1.15 µA | 0.00012 µA |

Note that esdout_mid settles slowly. Before the tone starts it sits 0.23 V below vdd at ff_hot, because in the model the n-well junction of Xesdoutup1 to the substrate has about 2000 times the saturation current of its p+ junction. The peaks of out then charge esdout_mid over tens of nanoseconds, so the current of Xesdoutup1 is largest at the start of the window and keeps falling, from 1.64 µA in the first 5 ns to 0.43 µA in the last 5 ns at ff_hot. The row therefore reads the early, larger peak.

The second diode hangs on out only through the junction capacitance of the first, and the match and the noise figure barely move:

| Figure | One diode | Two in series |
|---|---|---|
| NF at ss_hot, worst over the band (nf_top) | 2.763 dB | 2.761 dB |
| S11 at ff_cold, worst over the band and the codes | −13.424 dB | −13.424 dB |
| S11 spread at ff_cold | 1.477 dB | 1.470 dB |

Every figure of this section comes from `signoff sim signoff/kaolna.toml BENCH --corner C --samples 0` (BENCH esd, noise and sp), one bench at one corner. The one-diode column is commit 370d807 as it stands. The two-diode figures come from the working tree with these changes on top of commit 4bb1d24, and commit 370d807 leaves the three benches, the core's netlist and its layout as they were there.

### Rating

The kit names the diode for 2 kV, and its Qucs-S symbol describes it as "SG13G2 ESD 2kV diode". The SG13G2 Layout Rules (Rev. 0.4, section 6.8, ESD Protection Devices) refer you to the ESD documents for the protection level, and the kit does not contain them. Its libs.doc holds the layout rules, the process specification and an EM simulation overview, and none of these, nor the comments of sg13g2_esd.lib, gives an HBM or CDM test result, a TLP curve or a failure current for the diodes. The 2 kV HBM rating is therefore read from the cell's name and its description, not from a measurement.

Of the forward characteristic, the kit gives only the compact model in sg13g2_esd.lib (diodevdd_mod, with n 1.04 and rs 289.6 Ω, which ngspice divides by the area of 35, so 8.3 Ω per diode). The forward voltages below are ngspice-45 operating points of the kit's subcircuit at 27 °C, driven by a current source, with VSS tied so that the substrate junction does not conduct:

| Current | One diode | Two in series |
|---|---|---|
| 1 mA | 0.86 V | 1.72 V |
| 10 mA | 1.00 V | 2.00 V |
| 100 mA | 1.82 V | 3.64 V |
| 1.33 A (peak of 2 kV HBM through 1.5 kΩ) | 12.1 V | 24.2 V |

Nothing in the kit says how well the model holds at ESD currents, so the last row shows a trend, not a clamp voltage to design to. The model also gives the n-well junction of Xesdoutup1 to the substrate, which now sits between esdout_mid and vss, a breakdown voltage of 10 V (dsub_2kv_mod).

The two diodes carry the same current, so a zap from out to vdd drives the whole HBM current through each of them. Each is the same 2 kV cell, so the series pair is rated as one diode, and it clamps at about twice the voltage of one. The nodes on out that the up path protects are the drains of lna_steer's load units (XMlf_1, XMlf_2 and XMl0_1 to XMl2_8) and the gate of lna_buf's follower (XMsf), all sg13_lv_nmos. During a positive zap from out to vdd they now see about twice the voltage above vdd that one diode would allow. The down path from vss to out keeps its single diodevss_2kv.
