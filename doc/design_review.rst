Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below gives the failing case, its severity, the fix in the design and the test or run that covers it now. Every finding of the first three tables has a covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Finite load-cascode output resistance against a 200 Ω tank makes the first step about 7.6 dB at minimum length.
     - blocks gain_step
     - Cascodes at L = 0.3 µm; every unit needs r_o of at least 28 times the tank impedance.
     - steer bench prints unit r_o; gain_step with 20 samples and function_corners at every corner; steer_step on the extracted array.
   * - R2
     - A stacked-diode cascode bias sits above vdd at ss_cold, and an ideal bench current hides it.
     - blocks every row
     - Low-voltage cascode bias; V(ibias) checked against vdd − 0.2 V.
     - Operating-point check of every bench at every corner, and during code changes in the tran bench (R11 replaced the stacked bias).
   * - R3
     - An .sp port stamps 50 Ω in the operating point and moves the follower bias.
     - wrong circuit for stability
     - Port 2 reaches rfout through a 10 nF bench DC block; the follower current is printed.
     - sp bench, stability row at tt.
   * - R4
     - The IIP3 budget did not add up to its total.
     - risks iip3_top
     - Output stage at least −8.4 dBm, input stage at least +2 dBm, top gain 18 to 19 dB.
     - iip3_top at every corner from the model bench; runs/iip3-sweep.md.
   * - R5
     - A model with a flat 50 Ω input reports available-power IIP3 high when Zin is away from 50 Ω.
     - hides an iip3_top miss
     - IIP3 referred to available power through the circuit's own Zin.
     - Unit tests of the available-power conversion with Zin away from 50 Ω (tests/test_cubic.py); the model bench refers iip3_dbm through the model's fitted Zin.
   * - R6
     - Dumped current through a shared vdd shrinks the range and the low steps.
     - risks gain_range
     - Dump drains on vdd_dump; each supply through its own 1 nH, 0.1 Ω bond-wire model.
     - Every bench fixture (bench/fixture.spice); gain_range at tt.
   * - R7
     - A tt gain low in its window lands near 15 dB at ff_cold and 2110 MHz.
     - risks gain_top
     - Loaded Q of 4 or less; tt top gain 18 to 19 dB at both band edges.
     - gain_top at every corner and at the crossings (runs/crossings.md).
   * - R8
     - Coil losses push Re(Zin) to about 90 Ω at ff_cold.
     - risks s11
     - Window on the whole Re(Zin), 35 to 65 Ω at every corner.
     - s11 at every corner and at the crossings.
   * - R9
     - The two-tone swing at ss_cold exceeds the follower sink's headroom.
     - risks iip3_top
     - Sink headroom target raised; two-tone levels kept where IM3 rises 3 dB per dB.
     - The model bench refuses a fit whose im3_slope leaves 3 ± 0.2 in any code at any corner.
   * - R10
     - Tones 10 MHz apart need a 100 ns window and push CI past its time aim.
     - CI time
     - Tones at 2120 and 2140 MHz, 50 ns window.
     - twotone bench (10.8 s at tt).

Review of the first cut
-----------------------

The first cut was reviewed on its netlists and on runs of its own benches. The findings and what covers them now:

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The bias loop fed its own cascode gates and had a zero-current state at ss_cold.
     - blocks every row
     - No loop: the reference, its copies and the replica are fed from the bench current; the cascode gates switch to vq.
     - startup row at every corner (5.89 mA or more); operating-point check of every bench.
   * - R12
     - A level-shifted vcas left M1 in triode at ss_hot.
     - blocks gain, NF, S11 at ss_hot
     - Cascode on-level vq; replica drain held at casc by the replica cascode Mrc.
     - Operating-point check prints casc (0.29 V or more at ss_hot, floor 0.25 V); rows at ss_hot.
   * - R13
     - Follower current 2.0 to 3.6 mA over the corners, taken by subtraction.
     - blocks the check, risks iip3_top
     - Sink reference held at the rfout level by a follower replica Mbf; follower 320 µm wide; current read from the device.
     - Operating-point check (2.92 to 3.08 mA nominal); gain samples at every corner.
   * - R14
     - A one-finger replica put M1 at 5.36 mA in a tt sample.
     - blocks gain_step samples
     - Eight one-finger replica instances and eight M1 instances, because the kit draws length per instance.
     - gain_step and gain_range with 20 samples at every corner; bias_mirror on the extracted lna_bias (signoff/core.toml).
   * - R15
     - Gate lines charged from vcas pulled the bias down; lines from different depths broke before making.
     - corrupts the function rows
     - Lines charged from vq through NAND drivers whose falling edge waits for the other line; both lines at depth two (inverter and pass gate).
     - tran bench prints settling time and the lowest casc; function rows.
   * - R16
     - The tran bench measured inside the recovery and stepped downward only.
     - wrong function figures
     - Codes 3, 2, 1, 0, 1, 2, 3 held 120 ns, measured in the settled window.
     - function_typical and function_corners.
   * - R17
     - One 60-finger M1 carried 42 Ω of gate resistance; extraction drops rfmode.
     - blocks nf_top at ss_hot
     - M1 as eight rfmode instances of ten fingers, each with its own gate feed.
     - nf_top at every corner on the own extracted lna_input (layout/join.py joins Magic's fingers into the eight rfmode=1 instances); runs/extraction.md compares NF on the core's schematic and on its own extracted netlist.
   * - R18
     - 0.6 pF gate lines are 124 Ω at 2.14 GHz.
     - risks gain_step
     - 8.4 pF on every line, 9 Ω at 2.14 GHz.
     - gain_step at every corner; steer_step on the extracted array (signoff/core.toml).
   * - R19
     - The 5.4 pF decap resonated with the bond wire in the band.
     - gain depends on the bond wire
     - 37 pF decap damped by a 5 Ω rsil, resonant at 0.83 GHz.
     - gain bench at every corner.
   * - R20
     - Measurement code accepted rounded band edges, IM3 sign changes, negative Re(Zin) and unknown codes wrongly.
     - wrong figures
     - Frequency tolerance, and refusals of each.
     - tests/test_sparams.py, tests/test_cubic.py, tests/test_steps.py.
   * - R21
     - Cascode gates on vdd followed the supply bounce and cost 0.5 dB.
     - risks gain_top
     - Gates on vq, a 70 Ω rppd into 88 pF.
     - supply bench (runs/extraction.md): gain with the gates on vq against gates tied to a copy of vdd.
   * - R22
     - The replica cascode's drain was the diode node, in triode at ff_cold.
     - risks M1's current at ff_cold
     - Level shift R1 with a bleed gated from a divider of vq, so nd follows vdd.
     - Operating-point check at ff_cold; bias_mirror on the extracted lna_bias.
   * - R23
     - A faster rising edge alone did not make before breaking.
     - gain glitch, M1 near triode
     - The falling line waits, through its NAND, for the rising one.
     - tran bench prints the lowest casc during changes.
   * - R24
     - steer_step with ideal gate sources cannot see R18.
     - drawn array's row misses its main error
     - Bench drives every gate line through 10 Ω.
     - steer_step in signoff/core.toml, 20 samples.

Found on the extracted core
---------------------------

These failing cases appeared once lna_input, lna_steer and lna_bias were simulated from their extracted netlists. Each has a note in doc/notes/.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The extracted casc bus couples 23 fF to vdd_dump, whose bond wire resonated with the dump drains at 14 GHz; casc showed −226 Ω in code 0 and the circuit oscillated after a code change.
     - blocks the function rows
     - 15 pF of cap_cmim with a 5 Ω rsil on vdd_dump in lna_load.
     - sp bench scans casc to 40 GHz in every code and prints no figure on a negative real part (tests/test_sparams.py holds the oscillating case); tran bench at every corner.
   * - X2
     - Magic writes M1 as 80 one-finger rfmode devices, with a tenth of the drawn gate resistance.
     - NF reads optimistic
     - layout/join.py joins the fingers into the eight drawn instances for the `extracted` key.
     - doc/notes/drawn-core.md (NF about 0.16 dB low on Magic's netlist, from the extraction record of commit 377038d); layout/core_join.py joins the whole core's fingers the same way.
   * - X3
     - Extracted capacitance at out moved the tank peak to 2080 MHz.
     - costs 0.9 dB of gain_top at ss_hot
     - Ct 27.4 µm square.
     - gain bench at every corner.
   * - X4
     - No circuit slip that keeps the operating point moved the model rows: the model is refitted to whatever circuit it is given, and iip3_top has 8 dB of margin at the worst corner.
     - no planted fault for the model
     - The planted fault was an rfout wire load entered as 700 fF or 2 pF instead of 20 fF until the routes were to be drawn. It is now a slip in the model's source, the tank driven from rfin instead of the voltage across the model's input capacitor, which the whole core leaves in place.
     - tests/faults/model_tank_drive.patch in signoff/kaolna.toml, failing model_gain; doc/notes/model-fault.md lists the slips tried.

Review of the first release
---------------------------

The first release was reviewed on a clean-clone CI run, on single benches at crossings, on scratch decks built from its extracted netlists and on its records. The second table holds the review of the revised plan (modes, the whole macro drawn, views). Findings that belong to later parts of the plan stay open here with what is still to come.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R25
     - At ff, 1.32 V, 105 °C the replica cascode sat 0.2 V into triode, M1 ran at 6.52 mA and the follower at 3.3 mA, and the benches refused the corner.
     - blocks every row at a corner the specification covers
     - The replica drain is held a fixed drop below vq by a common-gate loop (Md, Mcg1, Rg1) whose drop comes from a temperature-flat PMOS copy (Mpr, Mnd, Mnr, Rs), the follower reference the same way (Mcg2, Rg2), and the follower replica runs at the follower's density with a replica of the mixer load (Rx); doc/notes/replica-cascode-tracking.md.
     - Every row at ff_hot; the operating-point check refuses a replica cascode under 50 mV above its Vdsat; the bias bench prints that margin (replica_margin_mv) with 20 samples at five corners.
   * - R26
     - At ss_hot M1 sat 38 mV above its Vdsat, and the operating-point check compared casc with 0.25 V.
     - M1 at the edge of triode, unseen
     - Cascode units of 18 µm / 0.3 µm, so casc rises by about 80 mV at ss_hot; M1 judged against its own Vdsat (0.1 V at rest).
     - Operating-point check of every bench (tests/test_opcheck.py); locked row m1_headroom from the tran bench.
   * - R27
     - model_gain is fitted and compared on the same seven band points, so it cannot show a wrong band shape.
     - the model misleads off the band
     - The model is fitted from 1800 to 2600 MHz on a 20 MHz grid and compared on its own grid from 1921 to 2399 MHz, in all eight patterns; the bench refuses a comparison point on the fitting grid.
     - model_gain (model bench); tests/test_behaviour.py.
   * - R28
     - The datasheet's source column is a fixed word.
     - a claim that cannot fail
     - The datasheet reads each row's source from the cells.spice header of every run folder of its bench; the model's two figures are "model".
     - tests/test_datasheet.py; doc/datasheet.md.
   * - R29
     - lna_drv, lna_load and lna_buf were simulated with no wire loads.
     - breaks the schematic rule
     - Cw capacitors on their gate lines, vq, inner driver nodes, out, rfout and vbn, sized from an estimated length.
     - cells.spice of every bench.
   * - R30
     - The logic fault was not listed as not applicable, and the rfout fault was called a unit slip.
     - a fault list that says more than it does
     - signoff/kaolna.toml says beside its faults that no logic fault is planted because the IP has no logic; the model-moving fault is described as the slip in the model's source that it is (the tank driven from rfin), which survives the whole-core extraction because the model bench compiles model/kaolna_lna.va itself.
     - The faults check; doc/notes/model-fault.md; the rest listed in signoff/pending.
   * - R31
     - make crossings ran five benches without samples.
     - a crossing failure hides
     - bench/crossings.sh runs gain, sp, noise, power, startup, tran and model of signoff/kaolna.toml and input, steer and bias of signoff/core.toml, with the rows' samples, and names them in runs/crossings.md.
     - runs/crossings.md.
   * - R32
     - The sweep record called the cubic's runaway compression, and a failed sweep wrote no record.
     - a wrong statement
     - The sweep record says that the model's cubic runs away where the transistors compress, a failed sweep writes a record that says it failed, and the datasheet states the model's frequency and input-level range.
     - tests/test_sweep_record.py; runs/iip3-sweep.md; doc/datasheet.md.
   * - R33
     - make sim CODE=N ran noise at code 3 only.
     - a command does less than it says
     - The noise bench takes the code as a parameter; kaolna/sim.py passes it and checks the pins of the run.
     - make sim CODE=0 CORNER=tt; tests/test_noise.py.
   * - R34
     - README figures did not match their run's values, the resnoise figure named no run, and a missing corner printed "not run".
     - figures that do not name their run
     - README and datasheet figures come from named runs; the datasheet takes its commit from git, stops on a missing figure and is built only from runs whose last line was SIGNOFF PASS.
     - tests/test_datasheet.py; README.
   * - R35
     - matplotlib was in no install line, and PDK_ROOT defaulted to a machine path.
     - a fresh machine fails
     - matplotlib in both install lines; PDK_ROOT taken from the environment, with an error when unset (Makefile, .ci/run, xschem/netlist.sh, layout/picture.py).
     - .ci/run on a clean clone.
   * - R36
     - The model decodes any pattern with gc2 high as code 3.
     - the model disagrees with the datasheet
     - The model decodes each pin on its own and has a parameter set for each of the eight patterns.
     - tests/test_behaviour.py (every pattern against its formulas); model_gain over the eight patterns.
   * - R37
     - Valid Touchstone 1.1 files were refused and a negative frequency or a non-text file was not.
     - wrong figures or a crash
     - The reader follows Touchstone 1.1 (option fields in any order, defaults, R, a noise block) and refuses a zero or negative frequency and a file that is not text.
     - tests/test_sparams.py, one case a file in tests/cases/.
   * - R38
     - Probes by instance name break on a flat extracted core.
     - every row fails once the core is extracted whole
     - layout/core_join.py flattens the core's schematic the way Magic names the flat core's nets, joins every device's fingers by their terminals and names it by its schematic path (Xinput.XM1a, Xbias.XMrc, Xbuf.XMsf), which ngspice reaches as @n.xdut.xcore.xinput.xm1a; every bench probes that path.
     - tests/test_probes.py checks every probed name against build/joined/kaolna_core.spice; every bench of signoff/kaolna.toml runs on it.
   * - R39
     - Schematic-only faults no longer reach a drawn cell's simulation.
     - the faults check fails
     - Every circuit fault is one slip in both a schematic and a layout script, built with make netlist layout pex, which rebuilds the whole core and its own extraction; the model-moving fault is a slip in model/kaolna_lna.va, which the model bench compiles itself; the rfout wire-load fault went with its capacitor.
     - The faults check of signoff/kaolna.toml on the whole extracted core, and core_dump_strap in signoff/core.toml.
   * - R40
     - A second-order band-pass misses the circuit by 0.58 dB off the band.
     - model_gain would fail on a held-out grid
     - The model's output is the tank's band-pass applied to a polynomial of the voltage across its own input capacitor, so it follows the fourth-order response.
     - model_gain on the held-out grid at every corner (0.08 dB or less on the trial runs).
   * - R41
     - No unit width at L = 0.3 µm gives both VGS of 0.72 V at ss_hot and r_o of 28·Z_T.
     - m1_headroom or the steps fail
     - Units of 18 µm / 0.3 µm. Units at L = 0.5 µm were tried and lost about 0.3 dB of gain_range to their drain-source capacitance at code 0; the 18 µm units keep the steps at 5.59 to 6.61 dB on the schematic leaves, so the r_o budget of 28·Z_T is dropped for the measured steps.
     - gain_step, gain_range, steer_step, m1_headroom.
   * - R42
     - Five corners push CI past 30 minutes.
     - misses the CI aim
     - Every drawn cell is simulated from a netlist whose fingers are joined into the schematic's instances (layout/join.py), which cut the tran run at tt from 436 to 151 s.
     - CI time of each landing.
   * - R43
     - A smaller Lg alone cannot bring NF to 3 dB.
     - the stretch row's lever was wrong
     - Cex 15 µm with Lg 9.9 nH raises the input network's Q; doc/notes/noise-figure-stretch.md lists the attempts.
     - nf_top_stretch at every corner.
   * - R44
     - A 75 µm gate-line capacitor is 9.92 Ω at 2110 MHz at bcs.
     - the lna_drv row would have no margin
     - The kit's rule MIM.g allows one MIM of at most 75 × 75 µm, so each line capacitor is two 75 × 45.2 µm halves in parallel (about 10.3 pF at tt, an 82 µm square's worth).
     - Row gate_line_impedance of signoff/core.toml at every corner, 8.13 Ω worst (ff_cold and ff_hot) in the helper runs noted in doc/notes/drawn-core.md.
   * - R45
     - Mprep and Mcg1 stand in series between vdd and vg, where 0.37 V is left at ss_hot, so Mcg1 sits 45 mV into triode there and the check, which judged only M1 and Mrc, passes it.
     - M1 outside 10% in crossing samples
     - Mcg1's current is folded through an NMOS and a PMOS mirror back into vg, so Mh2 alone stands between vdd and vg; every bias-loop device is judged against its own Vdsat at 50 mV (doc/notes/bias-loops.md).
     - The operating-point check of every bench (kaolna/opcheck.py LOOP_DEVICES, tests/test_opcheck.py); bias_mirror with 20 samples; runs/crossings.md with the bias summary over every sample.
   * - R46
     - The follower-reference loop has 41 to 48° of phase margin, and no bench shows the bias loops' stability.
     - an underdamped loop that no row sees
     - Cff2 (26 µm square) from nb to vbn; a loop-gain bench that breaks each loop at its gates behind a unity buffer.
     - Row bias_loop_pm (loop bench, at least 60° at every corner); fault loop_cap_slip; bench/supply_step.sp recorded in doc/notes/bias-loops.md.
   * - R47
     - rfg, src and out leave the chip with no pad and no ESD protection.
     - every RF figure of a chip that could ship would move
     - Each pin has a 60 µm TopMetal2 pad and the kit's 2 kV pair inside kaolna_core, and the coils are re-centred (Lg 8.8 nH, Ls 0.78 nH, Ld 3.45 nH).
     - Every row of signoff/kaolna.toml on the whole extracted core; doc/notes/pads-esd.md.
   * - R48
     - The top gain of 21.6 to 23.7 dB costs about 3.5 dB of IIP3 that the specification does not need.
     - linearity against transmitter leakage
     - The tank damped by a 0.8 µm Rp: in CI on commit 97903ea the top gain is 18.21 dB at its worst corner and band edge (ff_hot) and iip3_top −4.47 dBm at ss_hot, 0.47 dB short of the −4 dBm target there and 0.16 dB at ss_cold (doc/notes/linearity.md).
     - iip3_top; bench/twotone.sp; runs/tx-band.md.
   * - R49
     - The two-tone bench drives code 3 past its cubic region and puts one IM3 product outside the band.
     - a record bench that misreads
     - Tones at 2140 and 2160 MHz; every code at two levels 5 dB apart in its cubic region; the IM3 slope is checked at 3 ± 0.2.
     - bench/twotone.sp and kaolna/post_twotone.py (a record bench, no row).
   * - R50
     - A fixed drop I·Rs below vq leaves no setting that keeps both Mprep and Mrc 50 mV above their own Vdsat at ss_hot and ff_hot.
     - the bias-loop rule fails at one end or the other
     - The PMOS copies at L = 1 µm and 0.2 µA/µm lower Mprep's Vdsat by about 40 mV, which lets a flat 10 µA·Rs drop from vdd serve every corner; a drop that follows Mprep's Vdsat was tried and spent the narrow window at the hot fast corners (doc/notes/bias-loops.md). The standby cut acts on gates.
     - The operating-point check at five corners, at the crossings and over the samples.
   * - R51
     - The rule that the diode from out to vdd must not conduct names no current.
     - minor: an untestable rule
     - Row esd_out_peak, at most 10 µA peak in the diode from out to vdd at the top-code compression point, at every corner. One diode gave 10.66 µA at ff_hot on the whole extracted core, so the up path of out is two diodes in series.
     - The esd bench of signoff/kaolna.toml; doc/notes/pads-esd.md.
   * - R52
     - README and the datasheet say that the noise figure holds in every step, while it rises as the gain falls.
     - a claim that a user's first run contradicts
     - Both say that the match and M1's own noise hold, and the datasheet gives the noise figure of every pattern at every corner.
     - The curves bench at every corner (make datasheet); doc/datasheet.md.
