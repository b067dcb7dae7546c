* kaolna noise bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice
.param code=3
.param gate0={code>=1 ? vdd : 0} gate1={code>=2 ? vdd : 0} gate2={code>=3 ? vdd : 0}

* 50 ohm source, kept noiseless so the source term is added at 290 K in kaolna.noise
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0

* static code pins, top code unless code is set
Vgc0 pin0 0 {gate0}
Vgc1 pin1 0 {gate1}
Vgc2 pin2 0 {gate2}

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
wrdata op.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat
bias_record
wrdata pins.txt v(pin0) v(pin1) v(pin2)

* gain from the source voltage
ac lin 7 2.11G 2.17G
let gain_vs = mag(v(rfout)/v(src))
wrdata gain_vs.txt gain_vs

* output noise density
noise v(rfout) vsrc lin 7 2.11G 2.17G
setplot noise1
let onoise_v2hz = onoise_spectrum^2
wrdata onoise.txt onoise_v2hz
.endc
.end
