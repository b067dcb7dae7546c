# kaolna datasheet

<!-- generated -->

kaolna is a receive low-noise amplifier for W-CDMA band I (2110 to 2170 MHz) on IHP SG13G2, built from the 1.2 V sg13_lv devices. At its top gain it gives <!-- gain_tt --> dB or more of voltage gain into a mixer input at tt, and <!-- gain_least --> dB or more at every corner. Three static pins set eight gains, of which the four thermometer codes are 6 dB apart. The gain is stepped by current steering in the cascode, so the input device keeps its bias in every pattern and the input match holds. The amplifier draws <!-- power_tt --> mW from 1.2 V at tt, the 100 µA bias current included, and a pin puts it in standby.

The hard macro is the drawn core `kaolna_core` (<!-- core_size -->), which holds the six leaf cells, a bond pad with the kit's ESD diodes on each of rfg, src and out, and every route between them. The macro `kaolna_lna` (spice/kaolna_lna.spice) is that core with lumped models of its three off-chip coils (Lg 8.8 nH from rfin to rfg, Ls 0.78 nH from src to vss, Ld 3.45 nH from vdd to out, each with Q = 10 at 2140 MHz), so you must provide the coils with that inductance and a Q of 10 or better. Every figure below comes from the whole core as extracted from its layout.

## Pins

| Pin | Direction | Condition |
|---|---|---|
| rfin | input | 50 Ω source through the series coil Lg. Gain is referred to the voltage at rfin, and input power is the available power of the source. |
| rfout | output | DC-coupled into the mixer input, 300 fF in parallel with 2 kΩ to vss. It rests at <!-- rfout_tt --> V at tt and at <!-- rfout_least --> V or more at every corner. |
| gc0, gc1, gc2 | input | Static CMOS levels on vdd that set the gain (see operating modes). |
| en | input | Static CMOS level on vdd. High enables the macro, and low puts it in standby. |
| ibias | input | 100 µA sunk by the macro from a current source on vdd. The pin rests at <!-- ibias_tt --> V at tt and must stay 0.2 V or more below vdd. |
| vdd | supply | 1.2 V ± 10% through its own bond wire (tested with 1 nH and 0.1 Ω). It feeds the tank, the buffer, the bias and the drivers. |
| vdd_dump | supply | Same voltage as vdd through its own bond wire. It sinks the signal current that the lower gains steer away from the tank, so you must not join it to vdd on chip. |
| vss | ground | Common ground of the macro. |

Every bench drives gc0, gc1, gc2 and en through 1 kΩ, with 200 ps edges where they switch. The rest levels above are those of the curves bench at the top code.

## Operating modes

### Gain

The three gain pins set how many of the eight cascode units send their current to the tank. A fixed unit always does, and the legs of one, two and four units follow gc0, gc1 and gc2, so a pattern sends k = 1 + gc0 + 2·gc1 + 4·gc2 units. Every pattern is a supported mode. The gain of k units follows the top gain + 20 log10(k/8) and rises with k at every corner after mismatch, as the rows fine_gain and fine_order of the performance table give. The thermometer codes 3, 2, 1 and 0 (gc2 gc1 gc0 = 111, 011, 001, 000) send 8, 4, 2 and 1 units and give four gains 6.02 dB apart.

The tables below come from the curves bench at every corner (`make datasheet`), run on the netlists that the whole sign-off run used. Each cell gives the least and the most value across the band, in dB. The gain is:

<!-- modes_gain -->

The noise figure, with the source at 290 K, is:

<!-- modes_nf -->

The noise figure rises as the gain falls. The units that are steered to vdd_dump take their share of the signal current away from the tank, but the noise that the tank, the follower and the mixer load add at rfout stays the same, so it counts against a smaller gain. M1's own noise is divided between the tank and vdd_dump in the same ratio as its signal. The input match holds in every pattern because M1 keeps its bias and every unit stays on: S11 is <!-- modes_s11 --> dB or lower across the band in every pattern at every corner.

Each leg turns its new path on before it turns the old one off, so the cascode node stays well above M1's saturation voltage (about 0.2 V) during a change. The tran bench of the whole sign-off run steps the pins through codes 3, 2, 1, 0 and back up to 3 and gives, for each corner:

<!-- switching -->

### Standby

With en low every bias branch is off, M1 and the follower's sink have their gates at vss, and a switch opens the follower's drain. The table gives the current drawn from vdd and vdd_dump together with en low, beyond the bias current where that is on. It also gives the time from the rising edge of en until M1's and the follower's currents are within 2% and the cascode node within 10 mV of their settled values.

<!-- standby -->

The bias current may be on or off in standby. If en rises before the bias current arrives, the follower still conducts while its sink is off, so it drives a fraction of a milliampere into the mixer load until the bias current flows.

## Performance

Every row of the specification and every project row is given at each corner below, from the whole `signoff run signoff/kaolna.toml` and `signoff run signoff/core.toml` of <!-- run -->. <!-- verdicts --> A row marked "project" is one that signoff/kaolna.toml adds beside the specification. A row with samples gives the worst over its 20 fixed-seed mismatch samples at that corner. A row with both a lower and an upper limit gives the span of its values. A corner marked "not run" is one that the row's own definition leaves out, such as a row specified at tt alone.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical |
| ss_hot | slow | 1.08 V | 105 °C | worst case |
| ss_cold | slow | 1.08 V | −40 °C | worst case |
| ff_cold | fast | 1.32 V | −40 °C | best case |
| ff_hot | fast | 1.32 V | 105 °C | best case |

<!-- rows -->

The source column says which netlists made a row's figures, as every run folder of the row's bench records them in its cells.spice. It reads "extracted" where every cell came from an extraction, "schematic" where none did, and "extracted and schematic" where some did. "model" means the Verilog-A model, whose parameters are fitted to the transistors at that corner. Each cell's netlist in the two runs is:

<!-- netlists -->

kaolna_core is simulated from its own extracted netlist: Magic's extraction of the whole core without its ESD diodes, which Magic cannot extract, with each device's fingers joined and named by its schematic path, M1 with its RF transistor model on every instance, and the diodes put back on their nets (layout/core_join.py). In signoff/core.toml each leaf is extracted alone for the bench that holds it.

The drawn cells are also judged alone, each on a bench that holds it by itself:

<!-- core -->

## Curves

The curves below are made by kaolna/datasheet.py from the curves bench at tt (`make datasheet`).

![Gain per code](plots/gain.png)

![S11 per code](plots/s11.png)

![Noise figure per code](plots/nf.png)

The step error plot shows every step of every mismatch sample at each corner, from the whole sign-off run named in the performance table.

![Step error](plots/steps.png)

## Linearity

The two-tone intercept is given in available power from 50 Ω per tone, with tones at 2140 and 2160 MHz, 20 MHz apart in the band. It is limited by the output stage at the top code: the swing at out acts on the cascode units and the follower, so the IIP3 follows the top gain almost dB for dB (doc/notes/linearity.md). It improves by a few dB in each lower code. The table is the model's, from runs/iip3-sweep.md (`make iip3-sweep`), extrapolated at the levels where IM3 rises 3 dB per dB, and the record puts the transistor points of the same run beside the model.

<!-- iip3 -->

The plot shows one tone and its IM3 product at rfout against input power at the top code, for the model (lines) and the transistors (points). Above about −20 dBm per tone the transistors compress, while the model's cubic term outgrows its linear one and runs away, so the model is not a compression model.

![IIP3 sweep](plots/iip3.png)

## With the transmitter on

A W-CDMA handset's own transmitter, in the band-I transmit band of 1920 to 1980 MHz, reaches the LNA through the duplexer. runs/tx-band.md (`make tx-band`) records the transistors at the top code at every corner with a tone at 1950 MHz: the out-of-band IIP3 of tones at 1950 and 1760 MHz, whose IM3 product falls at 2140 MHz, referred to the in-band gain, and the level of a 1950 MHz blocker that compresses a −50 dBm signal at 2140 MHz by 1 dB. The out-of-band IIP3 is −2.2 dBm or better (ss_hot) and the 1 dB blocker level −17.1 dBm or higher (ss_cold) at every corner, in the record's run on commit 8954064.

## Behavioural model

The Verilog-A module `kaolna_lna_model` (model/kaolna_lna.va) stands in for the macro in system simulations. It decodes each gain pin against vth, so all eight patterns are modelled, each with its own parameters named by its units k = 1 + gc0 + 2·gc1 + 4·gc2. In each pattern it presents a series R-L-C at rfin, fitted to the transistor input impedance from 1800 to 2600 MHz, and drives rfout with an ideal source of vrest plus the tank's band-pass applied to b1·vc + b3·vc³, where vc is the voltage across its own series capacitor, as M1's gate sees it. b1 and b3 reproduce the transistors' alpha1 and alpha3 at the tones exactly, with alpha3's sign against alpha1's. The four thermometer codes take alpha3 from their own two-tone runs, and the four other patterns take it interpolated in k between the codes on either side (runs/model-interpolation.md compares it with their own two-tone runs). With en low rfout is held at vss. Its coefficients hold only into the mixer-input load they were fitted in (300 fF ‖ 2 kΩ), from 1800 to 2600 MHz, and at input levels where the transistors' IM3 rises 3 dB per dB (up to −35 dBm per tone at the top code and −30 dBm below, as the model bench checks). `make model` compiles it with OpenVAF and writes one parameter card a corner into build/model/. You instantiate it in ngspice as follows:

```
.include build/model/kaolna_lna_tt.spice
Nlna rfin rfout gc0 gc1 gc2 en 0 kaolna_model
.control
pre_osdi build/model/kaolna_lna.osdi
.endc
```

It is judged by two rows of the performance table: iip3_top from its own two-tone run at the top code, and model_gain, its largest gain difference from the transistors in all eight patterns on a frequency grid from 1921 to 2399 MHz that the fit did not use.

## Layout

The core measures <!-- core_size -->. Its cells are placed without overlap, and its pads are 60 µm octagons on TopMetal2. The out pad's path to vdd is two ESD diodes in series, because out swings about 0.6 V above vdd at the compression point, where a single diode conducted 10.66 µA at ff_hot (doc/notes/pads-esd.md).

![kaolna_core](kaolna_core.png)

The pins as `make lef` writes them (build/lef/kaolna_core.lef), in µm in the layout's own coordinates, where the core spans <!-- core_span -->. A pin at an edge is given by where its metal meets that edge, and each pad by its centre:

<!-- pins_layout -->

The pads and the whole-core extraction moved the RF figures as below. The previous release simulated the leaves extracted one by one, with the routes as estimated wire loads and no pads, in the whole run of CI on commit 97903ea. The coils were re-centred with the pads (Lg 9.9 to 8.8 nH, Ls 0.57 to 0.78 nH, Ld 3.7 to 3.45 nH, doc/notes/pads-esd.md).

<!-- release -->

| Cell | Size |
|---|---|
| lna_input | 127.2 × 41.2 µm |
| lna_steer | 59.4 × 26.0 µm |
| lna_drv | 370.0 × 284.8 µm |
| lna_bias | 213.6 × 140.4 µm |
| lna_load | 289.8 × 152.4 µm |
| lna_buf | 37.2 × 31.9 µm |

![lna_input](lna_input.png)

![lna_steer](lna_steer.png)

![lna_drv](lna_drv.png)

![lna_bias](lna_bias.png)

![lna_load](lna_load.png)

![lna_buf](lna_buf.png)
