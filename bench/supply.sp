* kaolna on-chip supply bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice
.param tie=1e12 isupply=0 vsignal=1

* 50 ohm source
Vsrc src 0 dc 0 ac {vsignal}
Rsrc src rfin 50

* 1 A into the on-chip vdd, for its impedance
Iinject 0 vdd dc 0 ac {isupply}

* A copy of the on-chip vdd, tied onto the quiet gate supply when tie is small.
* The copy charges vq's own capacitors, so the vdd network is the same in both cases.
Ecopy copy 0 vdd 0 1
Rtie copy xdut.xcore.vq {tie}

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

* gain with the cascode gates on the quiet supply
ac lin 7 2.11G 2.17G
let gain_db = db(v(rfout)/v(rfin))
let vdd_ratio = mag(v(vdd)/v(rfin))
wrdata gain_quiet.txt gain_db vdd_ratio

* impedance of the on-chip vdd, signal off
alterparam isupply=1
alterparam vsignal=0
reset
ac lin 7 2.11G 2.17G
let z_ohm = mag(v(vdd))
wrdata z_band.txt z_ohm
ac dec 50 100meg 10G
let z_ohm = mag(v(vdd))
wrdata z_sweep.txt z_ohm

* gain with the cascode gates and the replica cascode on vdd
alterparam isupply=0
alterparam vsignal=1
alterparam tie=1m
reset
op
let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
let rc_vds = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds]
let rc_vdsat = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss]
wrdata op_tied.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat
bias_record
ac lin 7 2.11G 2.17G
let gain_db = db(v(rfout)/v(rfin))
let vdd_ratio = mag(v(vdd)/v(rfin))
wrdata gain_tied.txt gain_db vdd_ratio
.endc
.end
