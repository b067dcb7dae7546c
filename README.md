# kaolna

kaolna is a receive low-noise amplifier for W-CDMA band I (2110 to 2170 MHz), delivered as a hard macro on IHP SG13G2 with the 1.2 V sg13_lv devices. Its gain is set in four steps 6 dB apart by three static thermometer-coded pins. The steps come from digital current steering in the cascode. The input device keeps the same bias in every code, and every unit leg of the cascode array stays on and sends its signal current either to the tank or to a separate supply pin, vdd_dump. The cascode node therefore sees nearly the same impedance in every code, so the input match and the noise figure hold in every step.

```
 vdd ──┬── Ld (Q=10) ──┬── lna_load (Ct, Rp, decap)
       │               out ───────────────────────────── lna_buf ── rfout ── 300 fF ‖ 2 kΩ
       │               │ load drains                     (follower and sink)
       │            lna_steer ── dump drains ── vdd_dump
       │               │ casc        (fixed leg and legs of 1, 2 and 4 units)
 rfin ── Lg (Q=10) ── rfg ── lna_input (M1, Cdc, Rb) ── src ── Ls (Q=10) ── vss
                                    │ vg
 ibias ── lna_bias ── vg, vbn        (replica bias, no loop)
 gc0 gc1 gc2 ── lna_drv ── gl0 gd0 gl1 gd1 gl2 gd2, vq (quiet copy of vdd)
```

## Results

Figures are the worst over the four corners (tt, ss_hot, ss_cold, ff_cold) and, for gain_step and gain_range, over 20 fixed-seed mismatch samples at each corner. They come from the whole `signoff run signoff/kaolna.toml` that CI ran on a clean clone of commit "Review table gains R11 to R24; README results at every corner" (the circuit of this landing), on the schematic with estimated wire loads. The drawn lna_input, lna_steer and lna_bias are not yet put back into these benches, so no row of this table is signed off on extracted transistors yet. signoff/pending lists every open row with its reason.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| gain_top | at least 16 dB | 17.52 dB | ss_hot | schematic |
| gain_step | 4.5 to 7.5 dB | 5.69 to 6.58 dB | ff_cold sample 14 | schematic |
| gain_range | 16 to 20 dB | 17.30 to 18.31 dB | ss_hot sample 17 | schematic |
| s11 | at most −10 dB | −15.07 dB | ss_hot | schematic |
| s11_spread (stretch) | at most 1 dB | 3.69 dB, missed | tt | schematic |
| stability | μ at least 1 | 1.537 | ss_hot | schematic |
| nf_top | at most 4.5 dB | 3.46 dB | ss_hot | schematic |
| nf_top_stretch | at most 3 dB | 3.46 dB, missed | ss_hot | schematic |
| power | at most 14 mW | 12.27 mW | tt | schematic |
| startup | at least 5 mA | 5.89 mA | ss_cold | schematic |
| function_typical | at most 1.5 dB | 0.26 dB | tt | schematic |
| function_corners | at most 1.5 dB | 0.45 dB | ff_cold | schematic |
| iip3_top | at least −12 dBm | −3.87 dBm | ss_hot | model |
| model_gain | at most 0.5 dB | 0.057 dB | ss_hot | model |

The two model rows come from `make model` (`signoff sim signoff/kaolna.toml model -j 3` at the four corners) on commit "README: the behavioural model, its table and make iip3-sweep", on the schematic. The model of the same run gives a top-code IIP3 of −2.24 dBm at tt, −3.33 dBm at ss_cold and −1.25 dBm at ff_cold, and the transistors give −2.22, −3.82, −3.29 and −1.26 dBm at tt, ss_hot, ss_cold and ff_cold from the same two levels. runs/iip3-sweep.md holds the long sweep.

The s11 spread is large in dB because S11 is deep (−26 to −31 dB at tt). The drawn cells' own rows, from `signoff run signoff/core.toml` on the extracted layouts at commit "Core benches in signoff/core.toml", are input_s11 −13.30 dB (ss_hot) and steer_step 5.77 to 6.49 dB over 20 samples. On the extracted lna_bias the bias_mirror row is met with 6.54% worst over 20 samples at tt (sample 10).

## Setup and test

You need ngspice, xschem, Magic, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Install the Python packages, then run the whole check:

```
python3 -m pip install numpy scipy scikit-rf pytest klayout
make check
```

`make check` netlists the leaves with xschem, runs the unit tests of the measurement package, and runs `signoff run` on every configuration in signoff/. The last line of signoff decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

Other targets are `make sim CODE=3 CORNER=tt` (S-parameters, noise and gain at one code and corner), `make signoff-local` (every corner and code, each row with its source), `make layout lvs pex` (the drawn core) `make crossings` (every short bench at the corners that the sign-off corners leave out, recorded in runs/crossings.md), and `make model` and `make iip3-sweep` (the behavioural model, below). `make datasheet` is not built yet.

## Behavioural model

The Verilog-A module `kaolna_lna_model` in model/kaolna_lna.va stands in for the macro in system simulations. In each gain code its input is a series R-L-C fitted to the transistor input impedance over the band, and rfout is driven by an ideal source of vrest + a1·v + a3·v³, where v is the rfin voltage. The linear term passes through a second-order band-pass of fitted centre and Q with unit gain at fref (2130 MHz), so that the model follows the gain across the band at the slow corners, where the tank sits below it. The pins are read against vth, and only the four thermometer codes are modelled.

| Port | Function |
|---|---|
| rfin | RF input, the series R-L-C of the code to vss |
| rfout | output, an ideal source, so a1 and a3 hold only into the mixer-input load of 300 fF ‖ 2 kΩ they were fitted in |
| gc0, gc1, gc2 | gain pins, high above vth, with gc2 taking precedence over gc1 and gc1 over gc0 |
| vss | ground |

| Parameter | Meaning |
|---|---|
| a1_N, a3_N | linear (V/V) and cubic (1/V²) coefficients of code N, with their signs |
| f0_N, q_N | centre (Hz) and Q of the band-pass of code N |
| r_N, l_N, c_N | series R (Ω), L (H) and C (F) of the input of code N |
| vrest | rest level of rfout (V), the mean over the codes |
| vth | pin threshold (V), half of vdd |
| fref | frequency (Hz) at which the linear gain is exactly a1 |

`make model` compiles build/model/kaolna_lna.osdi with OpenVAF and runs the model bench (`signoff sim signoff/kaolna.toml model -j 3`) at the four corners. At each corner the bench runs the transistors in every code, checks the operating point, fits a1 and a3 from two tones at 2120 and 2140 MHz at two levels 5 dB apart (−40 and −35 dBm at code 3, −35 and −30 dBm below) where IM3 rises 3 ± 0.2 dB per dB, and fits the input and the band-pass from an AC run. It writes build/model/kaolna_lna_CORNER.spice, a `.model` card named `kaolna_model`, and build/model/kaolna_lna_CORNER.csv, the same table for reading. The bench then runs the model itself, and prints iip3_dbm from the model's own two-tone run at code 3 (available power from 50 Ω, through the model's Zin) and gain_error_db, the largest difference of |v(rfout)/v(rfin)| between the model and the transistors over the band and the four codes.

You instantiate the model in ngspice as follows:

```
.include build/model/kaolna_lna_tt.spice
Nlna rfin rfout gc0 gc1 gc2 0 kaolna_model
.control
pre_osdi build/model/kaolna_lna.osdi
.endc
```

`make iip3-sweep` runs `make model`, then sweeps the model of every corner in every code from −45 to −5 dBm in 1 dB steps, with three transistor points at code 3 beside it. It writes runs/iip3-sweep.md, with the extrapolated IIP3 of every corner and code and a verdict against iip3_top, and runs/iip3-sweep.csv for plots.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| layout/ | Magic scripts of the drawn cells and the script of their pictures |
| spice/ | the macro kaolna_lna and the coil model |
| model/ | Verilog-A behavioural model |
| bench/ | plain ngspice testbenches |
| kaolna/ | measurement package (numpy, scipy, scikit-rf) |
| tests/ | pytest cases of the measurement package, inputs in tests/cases/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | design review table and design notes |

## Drawn core

lna_input, lna_steer and lna_bias are drawn by Magic scripts in layout/, one a cell, from the kit's device generators. `make layout` writes build/layout/CELL.mag, `make lvs` runs DRC and LVS on them through signoff/core.toml, and `make pex` writes their extracted netlists to build/extracted/.

| Cell | Size | DRC | LVS |
|---|---|---|---|
| lna_input | 134.2 × 41.2 µm | no violation | match |
| lna_steer | 59.4 × 23.0 µm | no violation | match |
| lna_bias | 146.2 × 205.5 µm | no violation | match |

In lna_input the eight M1 instances stand in one row between two dummies, each with its own gate feed to g1, and Rb, Cex and Cdc stand beside the row. In lna_steer the load and dump half devices form two rows, each mirror-symmetric about the array centre with a dummy at both ends, so that every leg has its centroid at the centre. The pictures doc/lna_input.png, doc/lna_steer.png and doc/lna_bias.png are written by layout/picture.py.

In lna_bias the PMOS copies Mpd, Mprep and Mpbn are built from 75 units of three 10 µm fingers, in five rows of 15 with one orientation. The units are interdigitated, and row k is row 4 − k reversed, so each copy has its centroid at the array centre. The eight one-finger replica instances stand in one row between two dummies, as the M1 fingers do in lna_input. The long rppd resistors are drawn as bars of equal length joined in series on metal2 (R1 in two bars, Rd1, Rd2 and R3 in four), which LVS merges back into the schematic's resistors. In simulation every extra bar end adds about 70 Ω, which is 0.5% on Rd1.

Magic does not write the EXTBlock marker of an rppd, and DRC and LVS refuse the resistor without it. The layout script therefore writes Rb's generated cell as GDS, adds the marker with layout/extblock.py, and reads the cell back read-only, so that Magic passes it on unchanged.

## Logic

The IP has no synthesised logic. The three gain pins are static and drive the legs directly, with no decoding and no state. The drivers in lna_drv are transistor circuits because their job is analog: the order of the two edges of a leg, the line capacitors that hold the cascode gates at AC ground, and the sizes that set both. A logic testbench, a reset test in Icarus and an OpenROAD flow would have nothing to judge.

## Poly resistors and noise

The resnoise bench drives an rppd and an rsil (0.5 µm by 20 µm each) with a 1 A AC current and compares their .noise output density with 4kT·Re(Z). Both ratios came out 1.00 at tt, so the kit's rppd and rsil make thermal noise in .noise and the noise figures need no correction.
