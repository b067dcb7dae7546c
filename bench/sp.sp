* kaolna S-parameter bench
.include $ROOT/spice/coil.spice
.include $ROOT/spice/kaolna_lna.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/supplies.spice
.param code=3 cblock=10n probe=0
.param gate0={code>=1 ? vdd : 0} gate1={code>=2 ? vdd : 0} gate2={code>=3 ? vdd : 0}
.csparam Rbase=50

* ports
Vport1 rfin 0 dc 0 ac {1-probe} portnum 1 z0 50
Vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cblock p2 rfout {cblock}

* 1 A into casc for its impedance; a negative real part there can oscillate with the bond wires
Iprobe 0 xdut.xcore.casc dc 0 ac {probe}

* static code pins
Vgc0 pin0 0 {gate0}
Vgc1 pin1 0 {gate1}
Vgc2 pin2 0 {gate2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

foreach code 3 2 1 0
  alterparam code=$code
  alterparam cblock=10n
  reset
  op
  let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]
  let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]
  let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]
  let rc_vds = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds]
  let rc_vdsat = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss]
  wrdata op_c{$code}.txt v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) i_follower m1_vds m1_vdsat rc_vds rc_vdsat
  bias_record

  * two ports, 0.1 to 10 GHz
  sp dec 20 100meg 10g
  wrs2p sp2_c{$code}.s2p

  * one port with the mixer load alone: port 2 is cut off by a 1 aF block
  alterparam cblock=1e-18
  reset
  sp lin 7 2.11G 2.17G
  wrdata s11_c{$code}.txt s_1_1

  * casc impedance up to 40 GHz, rfin port quiet
  alterparam probe=1
  reset
  ac dec 100 1G 40G
  let z_casc_re = real(v(xdut.xcore.casc))
  wrdata casc_c{$code}.txt z_casc_re
  alterparam probe=0
end
.endc
.end
