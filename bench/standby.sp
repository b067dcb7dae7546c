* kaolna standby current bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice

* both pads at vdd, en low through its 1 kohm
Vsup vdd_pad 0 {vdd}
Vdump dump_pad 0 {vdd}
Ven pinen 0 0

* bench current from vdd, off in the first run and on in the second
.param ibench=0
Ibias vdd ibias {ibench}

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

* Take the current from a transient, because a failed op falls back to a transient one
* and can leave the off branches in a wrong state.
save v(vdd) v(ibias) v(rfout) i(vsup) i(vdump)
tran 5n 2u 0 5n
wrdata standby_off.txt v(vdd) v(ibias) v(rfout) i(vsup) i(vdump)

* same with the bench current on
alterparam ibench=100u
reset
save v(vdd) v(ibias) v(rfout) i(vsup) i(vdump)
tran 5n 2u 0 5n
wrdata standby_on.txt v(vdd) v(ibias) v(rfout) i(vsup) i(vdump)
.endc
.end
