* kaolna gain bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice

* units to the tank, 2^code in the thermometer codes; gc2 gc1 gc0 are the bits of units - 1
.param code=3
.param units={pow(2,code)}
.param gate0={vdd*(units-1-2*floor((units-1)/2))}
.param gate1={vdd*(floor((units-1)/2)-2*floor((units-1)/4))}
.param gate2={vdd*floor((units-1)/4)}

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
  let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
  let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]
  let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
  let rc_vds = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds]
  let rc_vdsat = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss]
  wrdata op_c{$code}.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat v(gc0) v(gc1) v(gc2)
  bias_record
  ac lin 7 2.11G 2.17G
  let gain_db = db(v(rfout)/v(rfin))
  wrdata gain_c{$code}.txt gain_db
end

* sweep the four patterns between the codes, named by their units
foreach units 3 5 6 7
  alterparam units=$units
  reset
  op
  let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
  let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]
  let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
  let rc_vds = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds]
  let rc_vdsat = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss]
  wrdata op_k{$units}.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat v(gc0) v(gc1) v(gc2)
  bias_record
  ac lin 7 2.11G 2.17G
  let gain_db = db(v(rfout)/v(rfin))
  wrdata gain_k{$units}.txt gain_db
end
.endc
.end
