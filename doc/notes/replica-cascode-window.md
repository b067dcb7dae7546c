# Replica cascode out of saturation at ff_cold

The replica cascode Mrc carries the replica's current at the units' density with its gate on vq, so its source sits at the cascode node voltage (casc). Its drain nd must stay above casc + Vdsat (0.89 V at ff_cold) and below the PMOS source's compliance (vdd − 0.13 V, 0.95 V at ss_cold). A resistor level shift from nd down to vg with a bleed to vss gave a nearly constant 0.17 to 0.19 V, because vg is highest at ss_cold where vdd is lowest. With that shift Mrc ran at Vds 0.25 V against Vdsat 0.30 V at ff_cold, or the PMOS source lost 8% of its current at ss_cold.

Cause: the window for nd follows vdd (about vdd − 0.3 V), while vg moves the other way over the corners.

Fix: the bleed transistor Mbl is gated from a 0.575 divider of vq and sized W/L = 0.5/4 µm, so its current grows with the supply (2.3 µA at ss_hot, 9.5 µA at ff_cold) and the shift across R1 (30 kΩ) with it. Mrc now has Vds 0.30 V against Vdsat 0.29 V at ff_cold and the PMOS source keeps 0.22 V at ss_cold. The buffer sink reference uses the same shift over R3 for its follower replica Mbf.
