* kaolna bias mirror bench
.include $ROOT/spice/coil.spice
.include $ROOT/bench/m1_copy.spice

* ideal supply and the 100 uA bench current; en and vq on vdd
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
Xbias ibias vdd vg vdd vbn vdd 0 lna_bias

* M1 copy on vg through a copy of Rb, its source on the source coil through a current probe
XRb g1 vg 0 rppd w=0.5u l=20u m=1 b=0
Xm1 casc g1 src m1_copy
Vprobe src srcl dc 0
XLs srcl 0 coil l=0.57n

* eight copies of one cascode unit (two half devices each), gates on vdd, so casc sits where the array puts it
XMc1 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc2 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc3 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc4 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc5 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc6 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc7 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc8 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc9 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc10 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc11 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc12 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc13 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc14 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc15 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1
XMc16 vdd vdd casc 0 sg13_lv_nmos w=9u l=0.3u ng=2 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let i_m1 = i(vprobe)
let rc_vds = @n.xbias.xmrc.nsg13_lv_nmos[vds]
let rc_vdsat = @n.xbias.xmrc.nsg13_lv_nmos[vdss]
wrdata op.txt v(vdd) v(ibias) v(vg) v(vbn) v(casc) v(src) i_m1 rc_vds rc_vdsat
.endc
.end
