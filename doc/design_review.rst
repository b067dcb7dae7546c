Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below gives the failing case, its severity, the fix in the design and the test or run that covers it now. Findings whose covering run does not exist yet say so.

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
     - steer bench prints unit r_o (7.42 kΩ at tt); gain_step and function_typical at tt. Corners still to come.
   * - R2
     - A stacked-diode cascode bias sits above vdd at ss_cold, and an ideal bench current hides it.
     - blocks every row
     - Low-voltage cascode bias; V(ibias) checked against vdd − 0.2 V.
     - Operating-point check of every bench. It refuses ss_hot (V(ibias) 0.886 V at 1.08 V), so the fix is not complete.
   * - R3
     - An .sp port stamps 50 Ω in the operating point and moves the follower bias.
     - wrong circuit for stability
     - Port 2 reaches rfout through a 10 nF bench DC block; the follower current is printed.
     - sp bench, stability row at tt.
   * - R4
     - The IIP3 budget did not add up to its total.
     - risks iip3_top
     - Output stage at least −8.4 dBm, input stage at least +2 dBm, top gain 18 to 19 dB.
     - twotone bench at tt (−5.6 dBm); iip3_top on the model still to come.
   * - R5
     - A model with a flat 50 Ω input reports available-power IIP3 high when Zin is away from 50 Ω.
     - hides an iip3_top miss
     - IIP3 referred to available power through the circuit's own Zin.
     - Unit tests of the available-power conversion with Zin away from 50 Ω (tests/test_cubic.py); model bench still to come.
   * - R6
     - Dumped current through a shared vdd shrinks the range and the low steps.
     - risks gain_range
     - Dump drains on vdd_dump; each supply through its own 1 nH, 0.1 Ω bond-wire model.
     - Every bench fixture (bench/fixture.spice); gain_range at tt.
   * - R7
     - A tt gain low in its window lands near 15 dB at ff_cold and 2110 MHz.
     - risks gain_top
     - Loaded Q of 4 or less; tt top gain 18 to 19 dB at both band edges.
     - gain_top at tt (18.74 dB). Corners still to come.
   * - R8
     - Coil losses push Re(Zin) to about 90 Ω at ff_cold.
     - risks s11
     - Window on the whole Re(Zin), 35 to 65 Ω at every corner.
     - s11 at tt (−17.7 dB). Corners still to come.
   * - R9
     - The two-tone swing at ss_cold exceeds the follower sink's headroom.
     - risks iip3_top
     - Sink headroom target raised; two-tone levels kept where IM3 rises 3 dB per dB.
     - twotone prints im3_slope (3.06 at tt). Corners still to come.
   * - R10
     - Tones 10 MHz apart need a 100 ns window and push CI past its time aim.
     - CI time
     - Tones at 2120 and 2140 MHz, 50 ns window.
     - twotone bench (10.8 s at tt).
