* kaolna transient bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice

* -40 dBm available at 2140 MHz from 50 ohm
.param pavail_dbm=-40
.param amplitude={sqrt(8*50*1e-3*10**(pavail_dbm/10))}
Vsrc src 0 dc 0 sin(0 {amplitude} 2.14G)
Rsrc src rfin 50

* pins stepped 3, 2, 1, 0 every 45 ns with 200 ps edges
Vgc0 pin0 0 pwl(0 {vdd} 135n {vdd} 135.2n 0)
Vgc1 pin1 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
Vgc2 pin2 0 pwl(0 {vdd} 45n {vdd} 45.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let i_follower = @n.xdut.xbuf.xmsf.nsg13_lv_nmos[ids]
wrdata op_c3.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.vq) v(ibias) v(xdut.casc) v(rfout) i_follower

tran 5p 180n 0 10p
wrdata tran.txt v(rfin) v(rfout)
.endc
.end
