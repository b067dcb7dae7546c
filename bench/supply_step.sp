* kaolna supply step bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice

* vdd pad steps down 50 mV in 1 ns at 200 ns; vdd_dump, the bench current and the pins stay put
Vsup vdd_pad 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 201n {vdd-0.05})
Vdump dump_pad 0 {vdd}
Ibias vdd ibias 100u
Ven pinen 0 {vdd}
Vgc0 pin0 0 {vdd}
Vgc1 pin1 0 {vdd}
Vgc2 pin2 0 {vdd}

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

* 1.8 us after the step, saving only what the post script reads
save v(vdd) v(xdut.xcore.vg) v(xdut.xcore.vbn) v(xdut.src) @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
tran 0.2n 2u 0 2n
let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
wrdata step.txt v(vdd) v(xdut.xcore.vg) v(xdut.xcore.vbn) v(xdut.src) i_follower
.endc
.end
