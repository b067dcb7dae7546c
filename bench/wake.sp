* kaolna wake-up bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice

* both pads at vdd
Vsup vdd_pad 0 {vdd}
Vdump dump_pad 0 {vdd}

* Order 0 raises en at tedge with the bench current already on. Order 1 holds en high
* and raises the bench current instead. Both edges are 200 ps long.
.param order=0 tedge=0.5u edge=200p
Ven pinen 0 pwl(0 {order*vdd} {tedge} {order*vdd} {tedge+edge} {vdd})
Ibias vdd ibias pwl(0 {(1-order)*100u} {tedge} {(1-order)*100u} {tedge+edge} 100u)

* top code
Vgc0 pin0 0 {vdd}
Vgc1 pin1 0 {vdd}
Vgc2 pin2 0 {vdd}

* quiet source
Vsrc src 0 dc 0
Rsrc src rfin 50

* Gear integration, because SG13G2 transients often stop on 'timestep too small' without it
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* from the standby op to 4 us after the edge
save v(xdut.src) v(xdut.xcore.casc) v(ibias) v(vdd) v(pinen) @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
tran 1n 4.5u 0 5n
let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
wrdata wake.txt v(xdut.src) v(xdut.xcore.casc) v(ibias) v(vdd) v(pinen) i_follower
.endc
.end
