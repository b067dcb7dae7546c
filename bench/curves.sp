* kaolna datasheet curves
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice

* units to the tank; gc2 gc1 gc0 are the bits of units - 1
.param units=8
.param gate0={vdd*(units-1-2*floor((units-1)/2))}
.param gate1={vdd*(floor((units-1)/2)-2*floor((units-1)/4))}
.param gate2={vdd*floor((units-1)/4)}

* 50 ohm source, noiseless so the source term is added at 290 K
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0

Vgc0 pin0 0 {gate0}
Vgc1 pin1 0 {gate1}
Vgc2 pin2 0 {gate2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* every pin pattern, the codes first: bias and pins, gain and input impedance, output noise, 1.5 to 3 GHz
foreach units 8 4 2 1 3 5 6 7
  alterparam units=$units
  reset
  op
  let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
  let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]
  let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
  let rc_vds = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds]
  let rc_vdsat = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss]
  wrdata op_k{$units}.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat v(gc0) v(gc1) v(gc2)
  bias_record
  ac lin 151 1.5G 3G
  let gain_db = db(v(rfout)/v(rfin))
  let gain_vs = mag(v(rfout)/v(src))
  let zin = v(rfin)/((v(src)-v(rfin))/50)
  wrdata curve_k{$units}.txt gain_db gain_vs zin
  noise v(rfout) vsrc lin 151 1.5G 3G
  setplot previous
  let onoise_v2hz = onoise_spectrum^2
  wrdata noise_k{$units}.txt onoise_v2hz
end
.endc
.end
