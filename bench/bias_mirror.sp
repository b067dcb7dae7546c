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
XLs srcl 0 coil l=0.78n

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

* op record of every bias-loop device (kaolna/opcheck.py judges it)
.control
alias bias_record wrdata bias_op.txt @n.xbias.xmnc.nsg13_lv_nmos[vds] @n.xbias.xmnc.nsg13_lv_nmos[vdss] @n.xbias.xmpd.nsg13_lv_pmos[vds] @n.xbias.xmpd.nsg13_lv_pmos[vdss] @n.xbias.xmprep.nsg13_lv_pmos[vds] @n.xbias.xmprep.nsg13_lv_pmos[vdss] @n.xbias.xmpbn.nsg13_lv_pmos[vds] @n.xbias.xmpbn.nsg13_lv_pmos[vdss] @n.xbias.xmpr.nsg13_lv_pmos[vds] @n.xbias.xmpr.nsg13_lv_pmos[vdss] @n.xbias.xmnd.nsg13_lv_nmos[vds] @n.xbias.xmnd.nsg13_lv_nmos[vdss] @n.xbias.xmnr.nsg13_lv_nmos[vds] @n.xbias.xmnr.nsg13_lv_nmos[vdss] @n.xbias.xmgs.nsg13_lv_nmos[vds] @n.xbias.xmgs.nsg13_lv_nmos[vdss] @n.xbias.xmbs.nsg13_lv_nmos[vds] @n.xbias.xmbs.nsg13_lv_nmos[vdss] @n.xbias.xmd.nsg13_lv_pmos[vds] @n.xbias.xmd.nsg13_lv_pmos[vdss] @n.xbias.xmrc.nsg13_lv_nmos[vds] @n.xbias.xmrc.nsg13_lv_nmos[vdss] @n.xbias.xmrepa.nsg13_lv_nmos[vds] @n.xbias.xmrepa.nsg13_lv_nmos[vdss] @n.xbias.xmrepb.nsg13_lv_nmos[vds] @n.xbias.xmrepb.nsg13_lv_nmos[vdss] @n.xbias.xmrepc.nsg13_lv_nmos[vds] @n.xbias.xmrepc.nsg13_lv_nmos[vdss] @n.xbias.xmrepd.nsg13_lv_nmos[vds] @n.xbias.xmrepd.nsg13_lv_nmos[vdss] @n.xbias.xmrepe.nsg13_lv_nmos[vds] @n.xbias.xmrepe.nsg13_lv_nmos[vdss] @n.xbias.xmrepf.nsg13_lv_nmos[vds] @n.xbias.xmrepf.nsg13_lv_nmos[vdss] @n.xbias.xmrepg.nsg13_lv_nmos[vds] @n.xbias.xmrepg.nsg13_lv_nmos[vdss] @n.xbias.xmreph.nsg13_lv_nmos[vds] @n.xbias.xmreph.nsg13_lv_nmos[vdss] @n.xbias.xmcg1.nsg13_lv_pmos[vds] @n.xbias.xmcg1.nsg13_lv_pmos[vdss] @n.xbias.xmf1.nsg13_lv_nmos[vds] @n.xbias.xmf1.nsg13_lv_nmos[vdss] @n.xbias.xmf2.nsg13_lv_nmos[vds] @n.xbias.xmf2.nsg13_lv_nmos[vdss] @n.xbias.xmh1.nsg13_lv_pmos[vds] @n.xbias.xmh1.nsg13_lv_pmos[vdss] @n.xbias.xmh2.nsg13_lv_pmos[vds] @n.xbias.xmh2.nsg13_lv_pmos[vdss] @n.xbias.xmbf.nsg13_lv_nmos[vds] @n.xbias.xmbf.nsg13_lv_nmos[vdss] @n.xbias.xmbn.nsg13_lv_nmos[vds] @n.xbias.xmbn.nsg13_lv_nmos[vdss] @n.xbias.xmcg2.nsg13_lv_pmos[vds] @n.xbias.xmcg2.nsg13_lv_pmos[vdss]
.endc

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
bias_record
.endc
.end
