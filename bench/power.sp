* kaolna supply power bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice

* quiet source
Vsrc src 0 dc 0
Rsrc src rfin 50

* top code
Vgc0 pin0 0 {vdd}
Vgc1 pin1 0 {vdd}
Vgc2 pin2 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
let rc_vds = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds]
let rc_vdsat = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss]
wrdata op_c3.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat
bias_record

* idle current after settling, taken from a transient
tran 50p 60n
let supply_w = -(i(vsup) + i(vdump)) * v(vdd_pad)
meas tran pdc_w avg supply_w from=40n to=60n
echo idle_power_w = $&pdc_w
.endc
.end
