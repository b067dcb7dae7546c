* kaolna two-tone bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice

* two tones 20 MHz apart, each at pavail_dbm available from 50 ohm
.param pavail_dbm=-30
.param amplitude={sqrt(8*50*1e-3*10**(pavail_dbm/10))}
Vtone1 src mid dc 0 ac 1 sin(0 {amplitude} 2.12G)
Vtone2 mid 0 dc 0 sin(0 {amplitude} 2.14G)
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

op
let i_follower = @n.xdut.xbuf.xmsf.nsg13_lv_nmos[ids]
let m1_vds = @n.xdut.xinput.xm1a.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xdut.xinput.xm1a.nsg13_lv_nmos[vdss]
let rc_vds = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vds]
let rc_vdsat = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vdss]
wrdata op_c3.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.vq) v(ibias) v(xdut.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat
bias_record

* input impedance at the tones
ac lin 3 2.12G 2.14G
let zin = v(rfin)/((v(src)-v(rfin))/50)
wrdata zin.txt zin

* two levels 5 dB apart, 10 ns to settle and a 50 ns coherent window
foreach level 1 2
  if $level = 1
    alterparam pavail_dbm=-30
  else
    alterparam pavail_dbm=-25
  end
  reset
  tran 5p 60n 0 10p
  wrdata twotone_{$level}.txt v(rfin) v(rfout)
end
.endc
.end
