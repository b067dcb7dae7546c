# kaolna

kaolna is a receive low-noise amplifier for W-CDMA band I (2110 to 2170 MHz), delivered as a hard macro on IHP SG13G2 with the 1.2 V sg13_lv devices. Its gain is set in four steps 6 dB apart by three static thermometer-coded pins, and the other four pin patterns give the gains between them. The steps come from digital current steering in the cascode. The input device keeps the same bias in every code, and every unit leg of the cascode array stays on and sends its signal current either to the tank or to a separate supply pin, vdd_dump. The cascode node therefore sees nearly the same impedance in every code, so the input match and M1's own noise hold in every step. The noise of the tank, the follower and the mixer load counts against the lower gains, so the noise figure rises by about 1.6, 4.5 and 8.7 dB in codes 2, 1 and 0 at tt. A static pin en puts the macro in standby.

```
 vdd ──┬── Ld (Q=10) ──┬── out pad ── lna_load (Ct, Rp, decaps on vdd and vdd_dump)
       │               out ───────────────────────────── lna_buf ── rfout ── 300 fF ‖ 2 kΩ
       │               │ load drains                     (follower, sink, drain switch)
       │            lna_steer ── dump drains ── vdd_dump
       │               │ casc        (fixed leg and legs of 1, 2 and 4 units)
 rfin ── Lg (Q=10) ── rfg pad ── lna_input (M1, Cdc, Rb) ── src pad ── Ls (Q=10) ── vss
                                    │ vg
 ibias ── lna_bias ── vg, vbn       (replica bias, folded loops, standby switches)
 en ────────┴── lna_buf
 gc0 gc1 gc2 ── lna_drv ── gl0 gd0 gl1 gd1 gl2 gd2, vq (quiet copy of vdd)
```

The hard macro is the drawn core kaolna_core (spice/kaolna_core.spice, layout/kaolna_core.tcl), 522 × 454.4 µm (0.237 mm²), with the six leaf cells, a 60 µm pad with the kit's ESD diodes on each of rfg, src and out, and every route between them. spice/kaolna_lna.spice adds the three off-chip coils (Lg 8.8 nH, Ls 0.78 nH, Ld 3.45 nH, Q = 10 at 2140 MHz), which you must provide with that inductance and a Q of 10 or better.

## Results

Every row of the specification is met at all five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot), and so is the noise-figure stretch row. The figures are the worst over the corners and over 20 fixed-seed mismatch samples where a row has them, from the whole `signoff run` of both configurations in CI on a clean clone of commit cf3e277. Every bench simulates the whole core kaolna_core from its own extracted netlist, pads and ESD diodes included, with no estimated wire load left. `signoff run signoff/kaolna.toml` ended SIGNOFF PASS with every planted fault caught (5 of 5). doc/datasheet.md gives every row at every corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| gain_top | at least 16 dB | 16.66 dB | ff_hot | extracted core |
| gain_step | 4.5 to 7.5 dB | 5.72 to 6.32 dB | ff_cold sample 13 | extracted core |
| gain_range | 16 to 20 dB | 17.41 to 18.00 dB | ss_hot sample 19 | extracted core |
| s11 | at most −10 dB | −13.42 dB | ff_cold | extracted core |
| s11_spread (stretch) | at most 1 dB | 3.84 dB, missed | ss_cold | extracted core |
| stability | μ at least 1 | 1.536 | ss_hot | extracted core |
| nf_top | at most 4.5 dB | 2.76 dB | ss_hot | extracted core |
| nf_top_stretch | at most 3 dB | 2.76 dB | ss_hot | extracted core |
| iip3_top | at least −12 dBm | −3.06 dBm | ss_hot | model |
| model_gain | at most 0.5 dB | 0.044 dB | ff_cold | model |
| power | at most 14 mW | 12.04 mW | tt | extracted core |
| startup | at least 5 mA | 5.78 mA | ss_cold | extracted core |
| m1_headroom | at least 50 mV | 96.4 mV | ss_hot | extracted core |
| function_typical | at most 1.5 dB | 0.24 dB | tt | extracted core |
| function_corners | at most 1.5 dB | 0.25 dB | ss_hot | extracted core |
| fine_gain (project) | at most 1 dB | 0.65 dB | ss_hot sample 19 | extracted core |
| fine_order (project) | at least 0 dB | 1.21 dB | ss_hot sample 2 | extracted core |
| bias_loop_pm (project) | at least 60° | 83.7° | ff_cold | extracted core |
| standby_typical (project) | at most 1 µA | 0.045 µA | tt | extracted core |
| standby (project) | at most 20 µA | 3.64 µA | ff_hot | extracted core |
| wake (project) | at most 2 µs | 0.53 µs | ss_hot | extracted core |
| esd_out_peak (project) | at most 10 µA | 1.15 µA | ff_hot | extracted core |

The drawn cells are also judged in `signoff run signoff/core.toml`: LVS matches in all six leaves and in kaolna_core (173 devices and 12 ports), the LEF check passes, and each leaf meets its own row alone: input_s11 −12.50 dB (ff_cold), steer_step 5.70 to 6.70 dB and bias_mirror 9.68% at worst (ss_cold sample 1), both over 20 samples, supply_impedance 7.27 Ω (ss_hot), buffer_loss 1.89 dB (ff_hot) and gate_line_impedance 8.13 Ω (ff_cold). Its planted faults are caught (2 of 2). DRC finds no error but the recommended rule MIM.gR, which signoff sums over the core and its listed leaves together, so that run ends SIGNOFF OPEN on that tool row of signoff/pending, while `make mim` checks the core's own 144,132 µm² of MIM against the kit's 174,800 µm².

The two stretch rows gate nothing. The S11 spread stays missed after three recorded attempts (doc/notes/s11-spread-stretch.md): in code 3 no unit dumps, so the input differs from the other codes by a few ohms of reactance, several dB where S11 is deep.

The top gain was brought down for linearity (doc/notes/linearity.md) and again by the pads (doc/notes/pads-esd.md), and the IIP3 rose with it. runs/ holds the long records, each with its command and commit, and doc/notes/ gives each design failure with its cause and fix.

## Setup and test

You need ngspice, xschem, Magic, OpenVAF, the IHP SG13G2 kit, and `signoff`, the project's sign-off command. Export PDK_ROOT as the folder that holds ihp-sg13g2; without it make runs only `make test` and `make clean`, and the CI script stops. Install the Python packages, then run the whole check:

```
export PDK_ROOT=/path/to/pdk
python3 -m pip install numpy scipy scikit-rf matplotlib pytest klayout
make check
```

The layout scripts run the klayout module under $PYTHON_EXE when that is set. matplotlib serves only the datasheet plots (`make datasheet`), so CI leaves it out.

`make check` netlists the leaves, draws and extracts the core, runs the unit tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/. The last line of signoff decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim CODE=3 CORNER=tt` | gain, S11 and noise figure across the band at one code and corner |
| `make signoff-local` | the whole `signoff run signoff/kaolna.toml`, then every row with its status and source |
| `make layout lvs pex` | draws the leaves and the whole core with Magic, writes the extracted netlists that the benches simulate, and runs DRC, LVS, the LEF check and each leaf's own bench (signoff/core.toml) |
| `make lef views` | writes the core's LEF, then every view of the macro into build/views/ |
| `make model datasheet` | fits the behavioural model at every corner, then rebuilds doc/datasheet.md and its plots (matplotlib) from whole runs of the current commit |
| `make iip3-sweep` | sweeps the model at every corner and code, recorded in runs/iip3-sweep.md |
| `make crossings` | every bench that judges a row at the five crossings that the corners leave out, with the rows' samples, recorded in runs/crossings.md |
| `make tx-band` | the top code with a transmitter tone at 1950 MHz at every corner, recorded in runs/tx-band.md |
| `make extraction` | NF of the core's schematic and of its extraction, and the on-chip supply impedance, recorded in runs/extraction.md |

## Behavioural model

The Verilog-A module `kaolna_lna_model` (model/kaolna_lna.va) stands in for the macro in system simulations and models all eight pin patterns, from 1800 to 2600 MHz and at input levels where the transistors' IM3 rises 3 dB per dB (up to −35 dBm per tone at the top code, −30 dBm below), and holds rfout at vss in standby. Above about −20 dBm its cubic runs away where the transistors compress, so it is no compression model. `make model` fits a card a corner into build/model/, and doc/datasheet.md describes its form. You instantiate it as follows:

```
.include build/model/kaolna_lna_tt.spice
Nlna rfin rfout gc0 gc1 gc2 en 0 kaolna_model
.control
pre_osdi build/model/kaolna_lna.osdi
.endc
```

## Views

`make views` builds the core and the model, runs the S-parameter bench at every corner and writes the integrator's views into build/views/:

| View | File | Source |
|---|---|---|
| Layout | kaolna_core.gds | layout/kaolna_core.tcl, written by layout/gds.tcl |
| Abstract | kaolna_core.lef | `make lef` (layout/lef.tcl): each pin on its own metal, the rest as obstructions |
| Extracted netlist | kaolna_core.spice | `make pex`: Magic's flat extraction with fingers joined, devices named by schematic path and the ESD diodes put back (layout/core_join.py) |
| Macro with coils | kaolna_lna.spice, coil.spice | spice/ |
| Behavioural model | kaolna_lna.va, kaolna_lna_CORNER.spice | model/ and `make model` |
| Two-port | touchstone/kaolna_lna_CORNER_codeK.s2p | bench/sp.sp at each corner and code; the header states both terminations |
| Symbol | kaolna_lna.sym | xschem/kaolna_lna.sym |

To simulate the extracted macro, include kaolna_lna.spice, coil.spice and kaolna_core.spice, and the kit's sg13g2_esd.lib for the ESD diodes. The core's total MIM area, 144,132 µm², is checked against the kit's recommended 174,800 µm² a chip by `make mim`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| layout/ | Magic scripts of the leaves and the whole core, the own extraction of the core, and the script of the pictures |
| spice/ | the core kaolna_core, the macro kaolna_lna with its coils, and the coil model |
| model/ | Verilog-A behavioural model |
| bench/ | plain ngspice testbenches |
| kaolna/ | measurement package (numpy, scipy, scikit-rf) |
| tests/ | pytest cases of the measurement package, inputs in tests/cases/ |
| signoff/ | configurations, the locked limits and the pending list |
| runs/ | records of the long runs, each with its command and commit |
| doc/ | datasheet, design review table and design notes |

## Logic

The IP has no synthesised logic. The gain pins and en are static and drive the circuit directly, with no decoding and no state, so a logic testbench, a reset test in Icarus and an OpenROAD flow would have nothing to judge.
