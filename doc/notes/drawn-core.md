# Drawn core and its extraction

lna_input, lna_steer, lna_bias, lna_load, lna_buf and lna_drv are drawn by Magic scripts in layout/, one a cell, from the kit's device generators. `make layout` writes build/layout/CELL.mag, `make lvs` runs DRC, LVS and the core benches on them through signoff/core.toml, and `make pex` writes their extracted netlists to build/extracted/. Magic writes every finger of M1 as its own transistor, and the kit's RF model adds its gate resistance once per instance, so on Magic's netlist M1 would show a tenth of its drawn gate resistance and NF would read about 0.16 dB low. Magic's one-finger transistors also dominate the long transients. `make pex` therefore runs layout/join.py on each drawn cell, which reads the schematic netlist and Magic's netlist and writes build/joined/CELL.spice. There the fingers of every schematic device are joined into one instance named as in the schematic (XM1a, XMrc, XMrepa, XMcg1), with its total width, finger count, junction areas and perimeters, and the schematic's options such as rfmode=1. Copies that share their nets and size, such as the eight M1 instances, get equal shares of the fingers in Magic's order, so that each keeps its own mismatch draw. Dummies, whose four terminals are on one net, are joined into one instance per net and size. Every other line of Magic's netlist is kept as written, every parasitic capacitor and resistor bar included. The script stops with an error and writes nothing when a finger fits no schematic device or the widths and finger counts do not add up. signoff/core.toml signs each leaf off alone on its joined netlist through the `extracted` key (lna_load on its plain extraction). signoff/kaolna.toml signs off the whole core instead, as described below. `make pex` extracts through layout/extract.toml, which lists the drawn cells without the `extracted` key, because with the key `signoff extract` would hand back the joined netlist in place of Magic's.

Note that the kit's model card scales the outer fringe capacitance of a MOS instance by 1/ng (cfrw), so a joined instance has less gate fringe capacitance than the same fingers written one by one. On the first release's 6 µm steering half device of two fingers at ss and 105 °C, the gate-drain overlap drops from 2.72 to 2.12 fF. At out this lifts the tank frequency slightly, and gain_top reads about 0.06 dB higher at tt and 0.12 dB higher at ss_hot than on Magic's netlist. The joined netlist models each device as the schematic does.

| Cell | Magic's transistors | Joined instances |
|---|---|---|
| lna_input | 84 | 9 |
| lna_steer | 72 | 33 |
| lna_bias | 525 | 39 |
| lna_buf | 146 | 5 |
| lna_drv | 48 | 36 |
| lna_load | 0 | 0 (copied through, since it holds no transistor) |

| Cell | Size | DRC | LVS |
|---|---|---|---|
| lna_input | 127.2 × 41.2 µm | no violation | match |
| lna_steer | 59.4 × 26.0 µm | no violation | match |
| lna_bias | 213.6 × 140.4 µm | no violation | match |
| lna_load | 289.8 × 152.4 µm | no violation | match |
| lna_buf | 37.2 × 31.9 µm | no violation | match |
| lna_drv | 370.0 × 284.8 µm | no violation | match |

In lna_input the eight M1 instances stand in one row between two dummies, each with its own gate feed to g1, and Rb, Cex and Cdc stand beside the row. In lna_steer the load and dump half devices form two rows, each mirror-symmetric about the array centre with a dummy at both ends, so that every leg has its centroid at the centre. The pictures doc/lna_input.png, doc/lna_steer.png and doc/lna_bias.png are written by layout/picture.py.

In lna_bias the PMOS copies Mpd, Mprep and Mpbn are built from 150 units of three 10 µm fingers at L = 1 µm, in five rows of 30 with one orientation and one n-well on vdd (16 units for Mpd, 102 for Mprep, 32 for Mpbn). The units are interdigitated, and row k is row 4 − k reversed, so each copy has its centroid at the array centre. The five cap_cmim (Cvg, Cff, Cff2, Cvbn, Cvcg) stand in one line over the array, which uses metal1 to metal4 only. The device row holds every NMOS device first, the eight one-finger replica instances in one row between two dummies as the M1 fingers do in lna_input, and the sinks Mnd, Mnr, Mgs and Mbs side by side. The PMOS devices of the loops follow, Md between Mcg1 and Mcg2, each of these three in its own n-well tied to its own source so that their |VGS| track. The tracks of f and h are kept apart in every channel, because a coupling between them bypasses Mf2 in the vg loop. Rpd, Rs and Rx stand to the right of the array, Rx in two bars of 22.5 µm joined in series on metal2, which LVS merges back into the schematic's resistor.

The macro spice/kaolna_lna.spice still carries six small capacitors (Cw*) for the top-level routes between the leaves and to the pads (rfg, src, casc, out, rfout and vbn), which no layout draws yet.

In lna_drv the twelve Cq caps stand in a block of three columns by four rows, and the line caps in two columns to its right, one row for each gate line. From the bottom the rows are gd2, gd1, gd0, gl0, gl1 and gl2, with vq on a TopMetal1 channel between gd0 and gl0, which is the order in which lna_steer takes the lines at its left edge. The seven ports are on TopMetal1 at the right edge, and gc0, gc1, gc2, vdd and vss are at the bottom edge. One MIM may not exceed 5625 µm² (MIM.g), so each line cap is two halves of 75 × 45.2 µm joined on TopMetal1 (10.3 pF at tt). A single 75 µm cap alone is 9.9 Ω at 2110 MHz at the bcs corners. The three legs of drivers stand under the line caps one above the other, each drawn alike. In a leg the PMOS devices share one n-well on vdd and the NMOS devices stand beside them, drains and sources go up on metal3 to metal4 tracks above the row, and gates go down on metal2 to tracks below it. The devices and their wiring use metal1 to metal4 only, and metal5 is the bottom-plate plane on vss over the whole cell.

signoff/core.toml judges lna_drv alone with bench/drv.sp. You inject 1 A into one gate line at a time, with all gain pins low and then all high, and the row gate_line_impedance holds every line at 10 Ω or less across the band. The gate load of lna_steer is left out of the bench, because it can only lower the impedance. The worst line at every corner is gd0 with the pins high.

| Corner | Worst line impedance |
|---|---|
| tt | 7.33 Ω |
| ss_hot | 6.67 Ω |
| ss_cold | 6.67 Ω |
| ff_cold | 8.13 Ω |
| ff_hot | 8.13 Ω |

In lna_load the tank slot holds Ct and Rp side by side between out and vdd, with out on TopMetal1 straight to its pin, and the decaps of vdd and vdd_dump stand in separate columns that share no metal. Metal wider than 30 µm outside a MIM needs slits (Slt.c), so the tank slot's plates are kept to 20 µm bars. In lna_buf each column of the three large devices reaches its bus through vias at one end only, because metal of neighbouring columns running side by side put 132 fF between the follower's drain and rfout, which cost 0.94 dB of IIP3 at tt in a trial; it is 31 fF now. The buses carry 3 mA on 2 µm of metal3 (JMAXM3, 2 mA/µm).

Magic does not write the EXTBlock marker of an rppd, and DRC and LVS refuse the resistor without it. The layout script therefore writes Rb's generated cell as GDS, adds the marker with layout/extblock.py, and reads the cell back read-only, so that Magic passes it on unchanged.

## The whole core

layout/kaolna_core.tcl places the six leaves as subcells, the three 60 µm pads and their ESD diodes, and draws every route between them as explicit rectangles (522 × 454.44 µm, 0.237 mm²; DRC has no error but the recommended rule MIM.gR, which signoff counts over the core and its listed leaves together, and LVS matches 172 devices and 12 ports in `signoff run signoff/core.toml --only drc,lvs,lef,pex` on commit 4bb1d24). lna_drv stands at the origin, lna_steer and lna_input (turned by 90°) to its right with casc between them 1 µm long, lna_bias and lna_load above a channel that carries vg, vq, vbn, en and ibias, and the pads at the right edge and under lna_input. The gate lines rise on TopMetal2 over lna_drv and drop onto lna_steer's pins, 85 to 290 µm long. No sensitive net (g1, casc, out, vg) runs under a decap.

Magic cannot extract the kit's ESD diodes, so `make pex` extracts a copy of the core without them (layout/core_esdless.tcl, matched by `signoff extract` against the core's schematic without its diodes), and layout/core_join.py writes build/joined/kaolna_core.spice. It flattens the core's schematic the way Magic names the flat core's nets (the inner net n of Xbias is xbias_n), joins every device's fingers by its terminals as layout/join.py does for a leaf, names each joined device by its schematic path (Xinput.XM1a, Xbias.XMrc, Xbuf.XMsf), keeps M1's rfmode=1, and puts the ESD instances back on their nets. ngspice reaches such a device as @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos, so every bench probes the same path, and tests/test_probes.py checks every probed name against the built netlist. signoff/kaolna.toml lists kaolna_core alone with this netlist, which hides the leaves' own layouts, so every bench simulates the whole extracted core and no estimated wire load is left.

