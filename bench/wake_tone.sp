* kaolna wake-up bench with a tone
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice

* both pads at vdd, the bench current on
Vsup vdd_pad 0 {vdd}
Vdump dump_pad 0 {vdd}
Ibias vdd ibias 100u

* en rises at tedge with a 200 ps edge
.param tedge=0.5u edge=200p
Ven pinen 0 pwl(0 0 {tedge} 0 {tedge+edge} {vdd})

* top code
Vgc0 pin0 0 {vdd}
Vgc1 pin1 0 {vdd}
Vgc2 pin2 0 {vdd}

* -40 dBm available at 2140 MHz from 50 ohm
.param pavail_dbm=-40
.param amplitude={sqrt(8*50*1e-3*10**(pavail_dbm/10))}
Vsrc src 0 dc 0 sin(0 {amplitude} 2.14G)
Rsrc src rfin 50

* Integration stays trapezoidal, because gear at the 10 ps step reads the 2140 MHz gain
* about 0.1 dB below the AC gain.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* from the standby op to 2 us after the edge
save v(rfin) v(rfout) v(pinen)
tran 5p 2.5u 0 10p
wrdata wake_tone.txt v(rfin) v(rfout) v(pinen)
.endc
.end
