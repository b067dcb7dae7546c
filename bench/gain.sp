* kaolna gain bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice
.param code=3
.param gate0={code>=1 ? vdd : 0} gate1={code>=2 ? vdd : 0} gate2={code>=3 ? vdd : 0}

* 50 ohm source
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50

* static code pins
Vgc0 pin0 0 {gate0}
Vgc1 pin1 0 {gate1}
Vgc2 pin2 0 {gate2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* sweep the four codes
foreach code 3 2 1 0
  alterparam code=$code
  reset
  op
  let i_follower = @n.xdut.xbuf.xmsf.nsg13_lv_nmos[ids]
  let m1_vds = @n.xdut.xinput.xm1a.nsg13_lv_nmos[vds]
  let m1_vdsat = @n.xdut.xinput.xm1a.nsg13_lv_nmos[vdss]
  let rc_vds = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vds]
  let rc_vdsat = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vdss]
  wrdata op_c{$code}.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.vq) v(ibias) v(xdut.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat
  bias_record
  ac lin 7 2.11G 2.17G
  let gain_db = db(v(rfout)/v(rfin))
  wrdata gain_c{$code}.txt gain_db
end
.endc
.end
