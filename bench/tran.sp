* kaolna transient bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice

* -40 dBm available at 2140 MHz from 50 ohm
.param pavail_dbm=-40
.param amplitude={sqrt(8*50*1e-3*10**(pavail_dbm/10))}
Vsrc src 0 dc 0 sin(0 {amplitude} 2.14G)
Rsrc src rfin 50

* pins step the code 3, 2, 1, 0, 1, 2, 3, each held 120 ns, with 200 ps edges at every multiple of the hold
* (kaolna/post_tran.py reads the same schedule); thermometer code: 3 = 111, 2 = 011, 1 = 001, 0 = 000 on gc2 gc1 gc0
.param hold=120n edge=200p
Vgc2 pin2 0 pwl(0 {vdd} {hold} {vdd} {hold+edge} 0 {6*hold} 0 {6*hold+edge} {vdd})
Vgc1 pin1 0 pwl(0 {vdd} {2*hold} {vdd} {2*hold+edge} 0 {5*hold} 0 {5*hold+edge} {vdd})
Vgc0 pin0 0 pwl(0 {vdd} {3*hold} {vdd} {3*hold+edge} 0 {4*hold} 0 {4*hold+edge} {vdd})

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

* seven holds of 120 ns, saving only what the post script reads
save v(rfin) v(rfout) v(xdut.xcore.casc) v(ibias) v(vdd) v(pin0) v(pin1) v(pin2)
save @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds] @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
tran 5p 840n 0 10p
let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
wrdata tran.txt v(rfin) v(rfout) v(xdut.xcore.casc) v(ibias) v(vdd) v(pin0) v(pin1) v(pin2) m1_vds m1_vdsat
.endc
.end
