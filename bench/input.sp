* kaolna input stage bench
.include $ROOT/spice/coil.spice
.include $ROOT/bench/m1_copy.spice

* ideal supply
Vdd vdd 0 {vdd}

* 50 ohm port at the gate coil; Cdc blocks its DC
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50

* ngspice's .sp needs a second port: this one ends in its own 50 ohm, apart from the circuit
Vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
Rport2 p2 0 50

* lna_input with the macro's coils, the ESD pairs of the rfg and src pads, the pads' extracted
* 16 fF each and an estimated load on casc
XLg rfin rfg coil l=8.8n
XLs src 0 coil l=0.78n
Xinput rfg src casc vg 0 lna_input
Xesdrfgup vdd rfg 0 diodevdd_2kv
Xesdrfgdown vdd rfg 0 diodevss_2kv
Xesdsrcup vdd src 0 diodevdd_2kv
Xesdsrcdown vdd src 0 diodevss_2kv
Cpadrfg rfg 0 16f
Cpadsrc src 0 16f
Cwcasc casc 0 20f

* bias at the design current
Xbias vg casc vdd m1_bias

* next stage: the eight cascode units, load halves on and dump halves off, drains on vdd
XMon vdd vdd casc 0 sg13_lv_nmos w=96u l=0.3u ng=32 m=1
XMoff vdd 0 casc 0 sg13_lv_nmos w=96u l=0.3u ng=32 m=1

* start the operating point near the bias; without it the Newton steps fall back to source stepping
.nodeset v(vg)=0.7 v(casc)=0.45 v(xbias.nr)=0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* operating point
op
let i_ls = i(l.xls.lcoil)
wrdata op.txt v(vdd) v(src) v(casc) v(vg) i_ls

* match across the band
sp lin 7 2.11G 2.17G
wrdata s11.txt s_1_1
.endc
.end
