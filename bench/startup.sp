* kaolna start-up bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice

* Both pads, the bench current, en and the pins at code 3 ramp up from zero in 1 us.
* The dc values serve the operating-point check alone: .op takes a source's dc value,
* while the transient starts from the pwl value at zero time, with uic, so from zero.
.param tramp=1u
Vsup vdd_pad 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vdump dump_pad 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ibias vdd ibias dc 100u pwl(0 0 {tramp} 100u)
Vgc0 pin0 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vgc1 pin1 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vgc2 pin2 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ven pinen 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* no signal
Vsrc src 0 dc 0
Rsrc src rfin 50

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

* from zero to 2 us after the end of the ramp
save v(vdd) v(vdd_dump) v(pin2) v(xdut.src) v(xdut.xcore.casc) v(xdut.xcore.vq) v(xdut.xcore.vg) v(ibias)
tran 1n 3u 0 5n uic
wrdata startup.txt v(vdd) v(vdd_dump) v(pin2) v(xdut.src) v(xdut.xcore.casc) v(xdut.xcore.vq) v(xdut.xcore.vg) v(ibias)
.endc
.end
