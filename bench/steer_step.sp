* kaolna steering array step bench
.include $ROOT/spice/coil.spice
.include $ROOT/bench/m1_copy.spice
.param code=3
.param on0={code>=1 ? 1 : 0} on1={code>=2 ? 1 : 0} on2={code>=3 ? 1 : 0}

* ideal supplies, the dump drains on their own
Vdd vdd 0 {vdd}
Vdump vdd_dump 0 {vdd}

* M1 copy at its design current, driven at the gate
Xbias vg casc vdd m1_bias
Vdrive g1 vg dc 0 ac 1
Xm1 casc g1 src m1_copy
XLs src 0 coil l=0.78n
Cwsrc src 0 20f
Cwcasc casc 0 20f

Xsteer casc out vdd_dump vq gl0 gd0 gl1 gd1 gl2 gd2 0 lna_steer
Cwout out 0 30f

* tank of 200 ohm tuned to 2140 MHz (loaded Q 4), fed through a current probe
Vprobe out tank dc 0
Rtank tank vdd 200
Ltank tank vdd 3.7n
Ctank tank vdd 1.4948p

* every gate line at its level through the budgeted 10 ohm
Vlvq lvq 0 {vdd}
Rvq lvq vq 10
Vlgl0 lgl0 0 {on0*vdd}
Rgl0 lgl0 gl0 10
Vlgd0 lgd0 0 {(1-on0)*vdd}
Rgd0 lgd0 gd0 10
Vlgl1 lgl1 0 {on1*vdd}
Rgl1 lgl1 gl1 10
Vlgd1 lgd1 0 {(1-on1)*vdd}
Rgd1 lgd1 gd1 10
Vlgl2 lgl2 0 {on2*vdd}
Rgl2 lgl2 gl2 10
Vlgd2 lgd2 0 {(1-on2)*vdd}
Rgd2 lgd2 gd2 10

* start the operating point near the bias; without it the Newton steps fall back to source stepping
.nodeset v(vg)=0.7 v(casc)=0.45 v(xbias.nr)=0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* tank current in each code
foreach code 3 2 1 0
  alterparam code=$code
  reset
  op
  let i_ls = i(l.xls.lcoil)
  wrdata op_c{$code}.txt v(vdd) v(src) v(casc) v(vg) i_ls v(gl0) v(gd0) v(gl1) v(gd1) v(gl2) v(gd2) v(vq)
  ac lin 7 2.11G 2.17G
  let i_tank = i(vprobe)
  wrdata tank_c{$code}.txt i_tank
end
.endc
.end
