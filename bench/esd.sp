* kaolna ESD diode bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice

* one tone at 2140 MHz, pavail_dbm available from 50 ohm
.param pavail_dbm=-30
.param amplitude={sqrt(8*50*1e-3*10**(pavail_dbm/10))}
Vtone src 0 dc 0 sin(0 {amplitude} 2.14G)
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

* Probes of the two diodes in series from out to vdd, named as in the core's netlist: xesdoutup1
* on out and xesdoutup2 on vdd. A diode's id includes the current that charges its junction
* capacitance, so the conducted current is id less capcur.
set esd_current = @d.xdut.xcore.xesdoutup1.diodevdd_2kv[id]
set esd_charge = @d.xdut.xcore.xesdoutup1.diodevdd_2kv[capcur]
set vdd_side_current = @d.xdut.xcore.xesdoutup2.diodevdd_2kv[id]
set vdd_side_charge = @d.xdut.xcore.xesdoutup2.diodevdd_2kv[capcur]

op
let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
let rc_vds = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds]
let rc_vdsat = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss]
wrdata op.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat
bias_record

* Step the level up 1 dB at a time, at most 26 levels, until the gain at 2140 MHz has dropped 1 dB
* below that of the first level. Loop state is kept in variables, since every run starts a new plot.
set count = 0
set found = 0
foreach level -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0
  alterparam pavail_dbm = $level
  reset
  save v(rfin) v(rfout)
  tran 5p 60n 0 10p
  let cosine = cos(2 * pi * 2.14e9 * time)
  let sine = sin(2 * pi * 2.14e9 * time)
  let in_re = v(rfin) * cosine
  let in_im = v(rfin) * sine
  let out_re = v(rfout) * cosine
  let out_im = v(rfout) * sine
  meas tran a_in_re avg in_re from=10n to=60n
  meas tran a_in_im avg in_im from=10n to=60n
  meas tran a_out_re avg out_re from=10n to=60n
  meas tran a_out_im avg out_im from=10n to=60n
  let gain_db = 10 * log10((a_out_re^2 + a_out_im^2) / (a_in_re^2 + a_in_im^2))
  echo "level $level dBm: gain $&gain_db dB"
  wrdata esd_level_{$count}.txt v(rfin) v(rfout)
  if $count = 0
    set reference = "$&gain_db"
  end
  let drop = $reference - gain_db
  if drop > 1
    set found = 1
    set high_level = $level
    set high_drop = "$&drop"
    break
  end
  set low_level = $level
  set low_drop = "$&drop"
  let next = $count + 1
  set count = "$&next"
end

* Run at the 1 dB compression level, interpolated between the last two levels
if $found = 1
  let p1db = $low_level + (1 - $low_drop) / ($high_drop - $low_drop)
  echo "1 dB compression at $&p1db dBm"
  set p1db = "$&p1db"
  alterparam pavail_dbm = $p1db
  reset
  save v(rfin) v(rfout) v(vdd) v(xdut.out) v(xdut.xcore.esdout_mid) $esd_current $esd_charge $vdd_side_current $vdd_side_charge
  tran 5p 60n 0 10p
  let i_total = $esd_current
  let i_esd = $esd_current - $esd_charge
  let i_esd_vdd_side = $vdd_side_current - $vdd_side_charge
  let v_above = v(xdut.out) - v(vdd)
  let v_inner_above = v(xdut.xcore.esdout_mid) - v(vdd)
  wrdata esd_p1db.txt v(rfin) v(rfout) v_above i_esd i_total i_esd_vdd_side v_inner_above
  let p1db_dbm = $p1db
  wrdata p1db.txt p1db_dbm
else
  echo "no 1 dB compression up to 0 dBm"
end
.endc
.end
