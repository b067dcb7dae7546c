# kaolna

kaolna is a receive low-noise amplifier for W-CDMA band I (2110 to 2170 MHz), delivered as a hard macro on IHP SG13G2 with the 1.2 V sg13_lv devices. Its gain is set in four steps 6 dB apart by three static thermometer-coded pins. The steps come from digital current steering in the cascode. The input device keeps the same bias in every code, and every unit leg of the cascode array stays on and sends its signal current either to the tank or to a separate supply pin, vdd_dump. The cascode node therefore sees nearly the same impedance in every code, so the input match and the noise figure hold in every step.

```
 vdd ──┬── Ld (Q=10) ──┬── lna_load (Ct, Rp, decaps on vdd and vdd_dump)
       │               out ───────────────────────────── lna_buf ── rfout ── 300 fF ‖ 2 kΩ
       │               │ load drains                     (follower and sink)
       │            lna_steer ── dump drains ── vdd_dump
       │               │ casc        (fixed leg and legs of 1, 2 and 4 units)
 rfin ── Lg (Q=10) ── rfg ── lna_input (M1, Cdc, Rb) ── src ── Ls (Q=10) ── vss
                                    │ vg
 ibias ── lna_bias ── vg, vbn        (replica bias, drain loop)
 gc0 gc1 gc2 ── lna_drv ── gl0 gd0 gl1 gd1 gl2 gd2, vq (quiet copy of vdd)
```

## Results

Every row of the specification is met at all five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) on the drawn core, and so is the noise-figure stretch row. lna_input, lna_steer and lna_bias are simulated from their extracted layouts with each device's fingers joined (lna_input with its RF transistor model back on every M1 instance), and lna_drv, lna_load and lna_buf from their schematics with estimated wire loads. The figures below are the worst over the corners and, for gain_step and gain_range, over 20 fixed-seed mismatch samples at each corner. They come from the whole `signoff run signoff/kaolna.toml` on commit 5b815b3, whose last line was SIGNOFF PASS with every row met and all three planted faults caught. CI reruns the same rows on every landing. doc/datasheet.md gives every row at every corner.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| gain_top | at least 16 dB | 21.64 dB | ss_hot | extracted core |
| gain_step | 4.5 to 7.5 dB | 5.65 to 6.66 dB | ff_cold sample 4 | extracted core |
| gain_range | 16 to 20 dB | 17.28 to 18.29 dB | ss_hot sample 13 | extracted core |
| s11 | at most −10 dB | −14.82 dB | ff_cold | extracted core |
| s11_spread (stretch) | at most 1 dB | 3.82 dB, missed | tt | extracted core |
| stability | μ at least 1 | 1.501 | ss_hot | extracted core |
| nf_top | at most 4.5 dB | 2.49 dB | ss_hot | extracted core |
| nf_top_stretch | at most 3 dB | 2.49 dB | ss_hot | extracted core |
| iip3_top | at least −12 dBm | −7.54 dBm | ff_hot | model |
| model_gain | at most 0.5 dB | 0.054 dB | ss_hot | model |
| power | at most 14 mW | 12.10 mW | tt | extracted core |
| startup | at least 5 mA | 5.84 mA | ss_cold | extracted core |
| m1_headroom | at least 50 mV | 98.4 mV | ss_hot | extracted core |
| function_typical | at most 1.5 dB | 0.28 dB | tt | extracted core |
| function_corners | at most 1.5 dB | 0.52 dB | ff_cold | extracted core |

The two stretch rows gate nothing. The noise figure is 1.50 to 2.49 dB over the five corners. The S11 spread stays missed after three recorded attempts (doc/notes/s11-spread-stretch.md): in code 3 no unit dumps, so the cascode node, and through M1's Cgd the input, differs from the other codes by 2 to 4 Ω of reactance, and where S11 is deep (−20 to −28 dB at tt) that is several dB. It is 0.76 dB at ss_hot, 2.31 dB at ss_cold and 3.50 to 3.82 dB at tt, ff_cold and ff_hot.

signoff prints every row "met on the schematic" because lna_drv, lna_load and lna_buf have no layout yet. The row's source column above, and the header of each run's cells.spice, say which cells came from which extraction.

At rest, at code 3, the operating point of the same run is:

| Corner | M1 | Follower | Supply | M1 above its Vdsat | Replica cascode above its Vdsat |
|---|---|---|---|---|---|
| tt | 6.01 mA | 3.01 mA | 10.08 mA | 311 mV | 192 mV |
| ss_hot | 6.00 mA | 3.00 mA | 10.05 mA | 133 mV | 191 mV |
| ss_cold | 5.85 mA | 3.01 mA | 9.90 mA | 167 mV | 300 mV |
| ff_cold | 6.01 mA | 3.01 mA | 10.09 mA | 478 mV | 187 mV |
| ff_hot | 6.21 mA | 3.03 mA | 10.33 mA | 442 mV | 83 mV |

The supply current includes the 100 µA bench current. At tt the bias branches draw 1.07 mA of it (10.08 mA less M1 and the follower), which is more than the 0.4 mA of the power budget because the replica runs at a tenth of M1's current; power is still 12.10 mW against the 13.3 mW that the budget allows once M1's noise is paid for. Over the 20 samples of the gain bench at every corner, M1 stays within 5.49 to 6.44 mA, the follower within 2.90 to 3.10 mA, M1 at least 124 mV above its Vdsat at rest and the replica cascode at least 65 mV above its own (both at their worst corner, ss_hot and ff_hot).

The drawn cells are also judged alone in `signoff run signoff/core.toml` on the same commit, whose last line is SIGNOFF PASS: DRC has no error and LVS matches in every cell, input_s11 is −15.88 dB at ff_cold, steer_step 5.70 to 6.68 dB and bias_mirror 8.79% worst (ss_cold sample 17), both over 20 samples at every corner. The bias bench's replica cascode keeps at least 74.4 mV above its Vdsat over all its samples (ff_hot).

runs/ holds the long records: runs/iip3-sweep.md (the model swept at every corner and code), runs/crossings.md (every bench that judges a row, at the five crossings that the sign-off corners leave out, with the rows' samples; it fails on four gain samples and two bias_mirror samples at two crossings, which signoff/pending lists with their figures), and runs/extraction.md (NF before and after extraction, the on-chip supply impedance, and the gain with the cascode gates on the quiet supply against vdd).

## Setup and test

You need ngspice, xschem, Magic, OpenVAF, the IHP SG13G2 kit, and `signoff`, the project's sign-off command. PDK_ROOT must be exported as the folder that holds ihp-sg13g2, because nothing in the project assumes a location for the kit. Without it make stops before any target that uses the kit (only `make test` and `make clean` run), and so does the CI script. Install the Python packages, then run the whole check:

```
export PDK_ROOT=/path/to/pdk
python3 -m pip install numpy scipy scikit-rf matplotlib pytest klayout
make check
```

The klayout module is used by the layout scripts, which run it under $PYTHON_EXE when that is set and under python3 otherwise. matplotlib is needed only for the datasheet plots (`make datasheet`), so the CI script, which does not build the datasheet, leaves it out.

`make check` netlists the leaves with xschem, draws and extracts the core, runs the unit tests of the measurement package, prints signoff/pending, and runs `signoff run` on every configuration in signoff/. The last line of signoff decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim CODE=3 CORNER=tt` | gain, S11 and noise figure across the band at one code and corner |
| `make signoff-local` | the whole `signoff run signoff/kaolna.toml`, then every row with its status and source |
| `make layout lvs pex` | draws the core with Magic, runs DRC, LVS and each core cell's own bench on its extracted netlist (signoff/core.toml), and writes the extracted netlists that every bench of signoff/kaolna.toml simulates |
| `make model datasheet` | fits the behavioural model at every corner, then rebuilds doc/datasheet.md and its plots (matplotlib) from whole runs of the current commit |
| `make iip3-sweep` | sweeps the model at every corner and code, recorded in runs/iip3-sweep.md |

`make crossings` and `make extraction` rewrite runs/crossings.md and runs/extraction.md.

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

`make model` compiles build/model/kaolna_lna.osdi with OpenVAF and runs the model bench (`signoff sim signoff/kaolna.toml model -j 3`) at the five corners. At each corner the bench runs the transistors in every code, checks the operating point, fits a1 and a3 from two tones at 2120 and 2140 MHz at two levels 5 dB apart (−40 and −35 dBm at code 3, −35 and −30 dBm below) where IM3 rises 3 ± 0.2 dB per dB, and fits the input and the band-pass from an AC run. It writes build/model/kaolna_lna_CORNER.spice, a `.model` card named `kaolna_model`, and build/model/kaolna_lna_CORNER.csv, the same table for reading. The bench then runs the model itself, and prints iip3_dbm from the model's own two-tone run at code 3 (available power from 50 Ω, through the model's Zin) and gain_error_db, the largest difference of |v(rfout)/v(rfin)| between the model and the transistors over the band and the four codes.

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
| model/ | the Verilog-A behavioural model |
| runs/ | records of the long runs, each with its command and commit |
| doc/ | datasheet, design review table and design notes |

## Drawn core

lna_input, lna_steer and lna_bias are drawn by Magic scripts in layout/, one a cell, from the kit's device generators. `make layout` writes build/layout/CELL.mag, `make lvs` runs DRC, LVS and the core benches on them through signoff/core.toml, and `make pex` writes their extracted netlists to build/extracted/. Magic writes every finger of M1 as its own transistor, and the kit's RF model adds its gate resistance once per instance, so on Magic's netlist M1 would show a tenth of its drawn gate resistance and NF would read about 0.16 dB low. Magic's one-finger transistors also dominate the long transients. `make pex` therefore runs layout/join.py on each drawn cell, which reads the schematic netlist and Magic's netlist and writes build/joined/CELL.spice. There the fingers of every schematic device are joined into one instance named as in the schematic (XM1a, XMrc, XMrepa), with its total width, finger count, junction areas and perimeters, and the schematic's options such as rfmode=1. Copies that share their nets and size, such as the eight M1 instances, get equal shares of the fingers in Magic's order, so that each keeps its own mismatch draw. Dummies, whose four terminals are on one net, are joined into one instance per net and size. Every other line of Magic's netlist is kept as written, every parasitic capacitor and resistor bar included. The script stops with an error and writes nothing when a finger fits no schematic device or the widths and finger counts do not add up. signoff/kaolna.toml signs the three cells off on the joined netlists through the `extracted` key, and a probe written for the schematic, such as @n.xdut.xbias.xmrc.nsg13_lv_nmos[ids], works on them too. signoff/core.toml signs the same joined netlists off. `make pex` extracts through layout/extract.toml, which lists the three cells without the `extracted` key, because with the key `signoff extract` would hand back the joined netlist in place of Magic's.

Note that the kit's model card scales the outer fringe capacitance of a MOS instance by 1/ng (cfrw), so a joined instance has less gate fringe capacitance than the same fingers written one by one. On the first release's 6 µm steering half device of two fingers at ss and 105 °C, the gate-drain overlap drops from 2.72 to 2.12 fF. At out this lifts the tank frequency slightly, and gain_top reads about 0.06 dB higher at tt and 0.12 dB higher at ss_hot than on Magic's netlist. The joined netlist models each device as the schematic does.

| Cell | Magic's transistors | Joined instances |
|---|---|---|
| lna_input | 84 | 9 |
| lna_steer | 72 | 33 |
| lna_bias | 271 | 25 |

| Cell | Size | DRC | LVS |
|---|---|---|---|
| lna_input | 127.2 × 41.2 µm | no violation | match |
| lna_steer | 59.4 × 26.0 µm | no violation | match |
| lna_bias | 162.8 × 209.5 µm | no violation | match |

In lna_input the eight M1 instances stand in one row between two dummies, each with its own gate feed to g1, and Rb, Cex and Cdc stand beside the row. In lna_steer the load and dump half devices form two rows, each mirror-symmetric about the array centre with a dummy at both ends, so that every leg has its centroid at the centre. The pictures doc/lna_input.png, doc/lna_steer.png and doc/lna_bias.png are written by layout/picture.py.

In lna_bias the PMOS copies Mpd, Mprep and Mpbn are built from 75 units of three 10 µm fingers, in five rows of 15 with one orientation. The units are interdigitated, and row k is row 4 − k reversed, so each copy has its centroid at the array centre. The eight one-finger replica instances stand in one row between two dummies, as the M1 fingers do in lna_input. The mirror of the reference branch, Mnd and Mnr, stands side by side after Mbn. It is followed at the right end of the row by Mpr, the small PMOS copy that feeds Mnd, and by the loop's PMOS devices Mcg1, Md and Mcg2. Each of these PMOS devices stands in its own n-well tied to its source (vdd for Mpr), so that the |VGS| of Md and of each common-gate device track. The long rppd resistors are drawn as bars of equal length joined in series on metal2 (Rs in one bar of 42 µm, Rg1 and Rx in two bars and Rg2 in four), which LVS merges back into the schematic's resistors. Rx, the load replica on x, stands between Cvg and Cff just above Mbf and Mbn, so that x stays short. In simulation every extra bar end adds about 70 Ω, which is under 0.5% on Rg1, Rg2 and Rx.

The macro spice/kaolna_lna.spice still carries five small capacitors (Cw*) for the top-level routes between the leaves and to the pads, which no layout draws yet. The three leaves that are still schematics carry their own Cw* estimates on their inner nets (gate lines, vq, driver nodes, out, rfout and vbn), sized at about 0.1 fF/µm of route.

Magic does not write the EXTBlock marker of an rppd, and DRC and LVS refuse the resistor without it. The layout script therefore writes Rb's generated cell as GDS, adds the marker with layout/extblock.py, and reads the cell back read-only, so that Magic passes it on unchanged.

## Logic

The IP has no synthesised logic. The three gain pins are static and drive the legs directly, with no decoding and no state. The drivers in lna_drv are transistor circuits because their job is analog: the order of the two edges of a leg, the line capacitors that hold the cascode gates at AC ground, and the sizes that set both. A logic testbench, a reset test in Icarus and an OpenROAD flow would have nothing to judge.

## Poly resistors and noise

The resnoise bench drives an rppd and an rsil (0.5 µm by 20 µm each) with a 1 A AC current and compares their .noise output density with 4kT·Re(Z). Both ratios came out 1 (rppd_noise_ratio and rsil_noise_ratio) at tt in `signoff sim signoff/kaolna.toml resnoise --corner tt` on commit 1bc7af6, so the kit's rppd and rsil make thermal noise in .noise and the noise figures need no correction.
