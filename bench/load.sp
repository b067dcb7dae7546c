* kaolna load cell supply bench
.include $ROOT/spice/coil.spice

* supplies, each through its own bond wire from its pad
Vsup vdd_pad 0 {vdd}
Lbw1 vdd_pad vdd_bw 1n
Rbw1 vdd_bw vdd 0.1
Vdump dump_pad 0 {vdd}
Lbw2 dump_pad dump_bw 1n
Rbw2 dump_bw vdd_dump 0.1

* lna_load with the tank coil of the macro
XLd vdd out coil l=3.45n
Xload out vdd vdd_dump 0 lna_load

* 1 A into vdd, for its impedance
Iinject 0 vdd dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* impedance of vdd across the band
ac lin 7 2.11G 2.17G
let z_ohm = mag(v(vdd))
wrdata z_band.txt z_ohm

* and its resonance with the bond wire
ac dec 50 100meg 10G
let z_ohm = mag(v(vdd))
wrdata z_sweep.txt z_ohm
.endc
.end
