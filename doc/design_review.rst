Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below gives the failing case, its severity, the fix in the design and the test or run that covers it now. Every finding now has a covering test or run.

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
     - nf_top at every corner on the own extracted lna_input (layout/join.py joins Magic's fingers into the eight rfmode=1 instances); runs/extraction.md compares NF before and after extraction.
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
     - runs/extraction.md: NF on Magic's netlist against the joined one.
   * - X3
     - Extracted capacitance at out moved the tank peak to 2080 MHz.
     - costs 0.9 dB of gain_top at ss_hot
     - Ct 27.4 µm square.
     - gain bench at every corner.
   * - X4
     - No circuit slip that keeps the operating point moved the model rows: the model is refitted to whatever circuit it is given, and iip3_top has 8 dB of margin at the worst corner.
     - no planted fault for the model
     - The planted fault enters the rfout wire load as 2 pF instead of 20 fF, a slip that leaves every bias alone.
     - tests/faults/rfout_load_unit.patch in signoff/kaolna.toml, failing iip3_top; doc/notes/model-fault.md lists the slips tried.
