* kaolna datasheet curves
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice

* pins gc2 gc1 gc0 as the bits of pattern
.param pattern=7
.param gate0={vdd*(pattern-2*floor(pattern/2))}
.param gate1={vdd*(floor(pattern/2)-2*floor(pattern/4))}
.param gate2={vdd*floor(pattern/4)}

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

* noise at the top code, 1.5 to 3 GHz, first so that its plot is noise1
op
ac lin 151 1.5G 3G
let gain_vs = mag(v(rfout)/v(src))
wrdata gain_vs.txt gain_vs
noise v(rfout) vsrc lin 151 1.5G 3G
setplot noise1
let onoise_v2hz = onoise_spectrum^2
wrdata onoise.txt onoise_v2hz

* gain and input impedance of every pin pattern, 1.5 to 3 GHz
foreach pattern 7 3 1 0 2 4 5 6
  alterparam pattern=$pattern
  reset
  op
  let i_follower = @n.xdut.xbuf.xmsf.nsg13_lv_nmos[ids]
  let m1_vds = @n.xdut.xinput.xm1a.nsg13_lv_nmos[vds]
  let m1_vdsat = @n.xdut.xinput.xm1a.nsg13_lv_nmos[vdss]
  let rc_vds = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vds]
  let rc_vdsat = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vdss]
  wrdata op_p{$pattern}.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.vq) v(ibias) v(xdut.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat
  bias_record
  ac lin 151 1.5G 3G
  let gain_db = db(v(rfout)/v(rfin))
  let zin = v(rfin)/((v(src)-v(rfin))/50)
  wrdata curve_p{$pattern}.txt gain_db zin
end
.endc
.end
