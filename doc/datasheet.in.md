# kaolna datasheet

<!-- generated -->

kaolna is a receive low-noise amplifier for W-CDMA band I (2110 to 2170 MHz) on IHP SG13G2, built from the 1.2 V sg13_lv devices. It gives about 23 dB of voltage gain into a mixer input at its top code at tt (21.6 dB or more at every corner), and three lower gains 6 dB apart, chosen by three static pins. The gain is stepped by current steering in the cascode, so the input device keeps its bias in every code, and the input match and the noise figure stay nearly the same in every step. The amplifier draws about 10.1 mA from 1.2 V.

The macro `kaolna_lna` (spice/kaolna_lna.spice) contains the six leaf cells and lumped models of its three coils. The drawn core is lna_input, lna_steer and lna_bias. The coils (Lg 9.9 nH, Ls 0.57 nH, Ld 3.7 nH, each with Q = 10 at 2140 MHz) are modelled in the macro and are not part of the drawn core, so you must provide them with that inductance and a Q of 10 or better.

## Pins

| Pin | Direction | Condition |
|---|---|---|
| rfin | input | 50 Ω source through the series coil Lg. Gain is referred to the voltage at rfin, and input power is the available power of the source. |
| rfout | output | DC-coupled into the mixer input, 300 fF in parallel with 2 kΩ to vss. It rests at 0.6 V at tt and at 0.4 V or more at every corner. |
| gc0, gc1, gc2 | input | Static CMOS levels on vdd, thermometer-coded (see operating modes). Each pin was tested through 1 kΩ with 200 ps edges. |
| ibias | input | 100 µA sunk by the macro from a current source on vdd. The pin rests at 0.47 V at tt and must stay 0.2 V or more below vdd. |
| vdd | supply | 1.2 V ± 10% through its own bond wire (tested with 1 nH and 0.1 Ω). It feeds the tank, the buffer, the bias and the drivers. |
| vdd_dump | supply | Same voltage as vdd through its own bond wire. It sinks the signal current that the lower codes steer away from the tank, so you must not join it to vdd on chip. |
| vss | ground | Common ground of the macro. |

## Operating modes

The three pins set how many of the eight cascode units send their current to the tank. A fixed unit always does, and the legs of one, two and four units follow gc0, gc1 and gc2. The thermometer codes 3, 2, 1 and 0 steer 8, 4, 2 and 1 units and give the four gains 6.02 dB apart. The other four patterns are legal and steer 3, 5, 6 or 7 units, so they give gains between the codes. The table below comes from one run of the curves bench at tt (`make datasheet`), with the core extracted.

<!-- patterns -->

Each leg turns its new path on before it turns the old one off, so the cascode node stays well above M1's saturation voltage (about 0.2 V) during a change. The tran bench of the whole sign-off run steps the pins 3, 2, 1, 0 and back up to 3 and gives, for each corner:

<!-- switching -->

## Performance

Every row of the specification is given at each corner below, from the whole `signoff run signoff/kaolna.toml` and `signoff run signoff/core.toml` of <!-- run -->. A row with samples gives the worst over its 20 fixed-seed mismatch samples at that corner. A row with both a lower and an upper limit gives the span of its values. A corner marked "not run" is one that the row leaves out: power and function_typical are specified at tt alone. The source column says which netlist made the figure: "extracted core" means lna_input, lna_steer and lna_bias from their extracted layouts with each device's fingers joined (lna_input with its RF transistor model back on every M1 instance) and the other leaves from their schematics with estimated wire loads. "model" means the Verilog-A model, whose parameters are fitted to the transistors at that corner.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical |
| ss_hot | slow | 1.08 V | 105 °C | worst case |
| ss_cold | slow | 1.08 V | −40 °C | worst case |
| ff_cold | fast | 1.32 V | −40 °C | best case |
| ff_hot | fast | 1.32 V | 105 °C | best case |

<!-- rows -->

The drawn cells are also judged alone, each on a bench that holds it by itself:

<!-- core -->

## Curves

The curves below are made by kaolna/datasheet.py from the curves bench at tt (`make datasheet`), with the core extracted.

![Gain per code](plots/gain.png)

![S11 per code](plots/s11.png)

![Noise figure at code 3](plots/nf.png)

The step error plot shows every step of every mismatch sample at each corner, from the whole sign-off run named in the performance table.

![Step error](plots/steps.png)

## Linearity

The two-tone intercept is given in available power from 50 Ω per tone, with tones at 2120 and 2140 MHz. It is limited by the output stage at the top code and improves by a few dB in each lower code. The table is the model's, from runs/iip3-sweep.md (`make iip3-sweep`), extrapolated at the levels where IM3 rises 3 dB per dB. The model is fitted to the transistors at each corner, and the transistor points of the same run give the same IIP3 within 0.15 dB at −40 and −35 dBm. At −30 dBm they read up to 1.2 dB lower, because the top code's output stage has left its cubic region there.

<!-- iip3 -->

The plot shows one tone and its IM3 product at rfout against input power at the top code, for the model (lines) and the transistors (points). Above about −20 dBm per tone the amplifier compresses, and the cubic model no longer follows it.

![IIP3 sweep](plots/iip3.png)

## Behavioural model

The Verilog-A module `kaolna_lna_model` (model/kaolna_lna.va) stands in for the macro in system simulations. In each gain code it presents a series R-L-C at rfin, fitted to the transistor input impedance over the band, and drives rfout with an ideal source of vrest + a1·v + a3·v³ of the rfin voltage, where the linear term passes a second-order band-pass of fitted centre and Q. Its coefficients hold only into the mixer-input load they were fitted in (300 fF ‖ 2 kΩ). `make model` compiles it with OpenVAF and writes one parameter table a corner into build/model/. You instantiate it in ngspice as follows:

```
.include build/model/kaolna_lna_tt.spice
Nlna rfin rfout gc0 gc1 gc2 0 kaolna_model
.control
pre_osdi build/model/kaolna_lna.osdi
.endc
```

The model reads only the four thermometer codes. It is judged by two rows of the performance table: iip3_top from its own two-tone run, and model_gain, its largest gain difference from the transistors over the band and the four codes.

## Layout

| Cell | Size |
|---|---|
| lna_input | 127.2 × 41.2 µm |
| lna_steer | 59.4 × 26.0 µm |
| lna_bias | 162.8 × 209.5 µm |

![lna_input](lna_input.png)

![lna_steer](lna_steer.png)

![lna_bias](lna_bias.png)
