* kaolna two-tone bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice

* two tones 20 MHz apart in the band, each at pavail_dbm available from 50 ohm
.param pavail_dbm=-40
.param amplitude={sqrt(8*50*1e-3*10**(pavail_dbm/10))}
Vtone1 src mid dc 0 ac 1 sin(0 {amplitude} 2.14G)
Vtone2 mid 0 dc 0 sin(0 {amplitude} 2.16G)
Rsrc src rfin 50

* thermometer pins from the code
.param code=3
.param gate0={code>=1 ? vdd : 0} gate1={code>=2 ? vdd : 0} gate2={code>=3 ? vdd : 0}
Vgc0 pin0 0 {gate0}
Vgc1 pin1 0 {gate1}
Vgc2 pin2 0 {gate2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* every code at two levels 5 dB apart in its cubic region (kaolna/post_twotone.py reads the same levels),
* each with its bias and its input impedance at the tones
foreach code 3 2 1 0
  alterparam code=$code
  reset
  op
  let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
  let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]
  let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
  let rc_vds = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds]
  let rc_vdsat = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss]
  wrdata op_c{$code}.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat
  bias_record
  ac lin 3 2.14G 2.16G
  let zin = v(rfin)/((v(src)-v(rfin))/50)
  wrdata zin_c{$code}.txt zin
  foreach level 1 2
    if $code = 3
      if $level = 1
        alterparam pavail_dbm=-40
      else
        alterparam pavail_dbm=-35
      end
    else
      if $level = 1
        alterparam pavail_dbm=-35
      else
        alterparam pavail_dbm=-30
      end
    end
    reset
    tran 5p 60n 0 10p
    wrdata twotone_c{$code}_{$level}.txt v(rfin) v(rfout)
  end
end
.endc
.end
