* kaolna steering array bench
.include $ROOT/spice/coil.spice
.param code=3 drive=1 probe=0
.param gate0={code>=1 ? vdd : 0} gate1={code>=2 ? vdd : 0} gate2={code>=3 ? vdd : 0}

* ideal supplies and an ideal tank resistance, so only the array sets the split
Vsup vdd 0 {vdd}
Ibias vdd ibias 100u
Lfeed vdd out 10u
Ctank out tank 10n
Rtank tank vdd 200
Itest 0 out dc 0 ac {probe}

* M1 driven straight at its gate node
Vdrive rfg 0 dc 0 ac {drive}
XLs src 0 coil l=0.78n
Xinput rfg src casc vg 0 lna_input
Xsteer casc out vdd vq gl0 gd0 gl1 gd1 gl2 gd2 0 lna_steer
Xdrv pin0 pin1 pin2 gl0 gd0 gl1 gd1 gl2 gd2 vq vdd 0 lna_drv
Xbias ibias vdd vg vq vbn vdd 0 lna_bias
Vgc0 pin0 0 {gate0}
Vgc1 pin1 0 {gate1}
Vgc2 pin2 0 {gate2}

.control
set num_threads=1
let tank_ohm = 200

* load current in each code
foreach code 3 2 1 0
  alterparam code=$code
  reset
  ac lin 1 2.14G 2.14G
  let iload = 1e3*mag(v(out)/tank_ohm)
  echo load_current_ma_c{$code} = $&iload
end

* unit output resistance: code 0 leaves the fixed leg alone on out
alterparam code=0
alterparam drive=0
alterparam probe=1
reset
ac lin 1 2.14G 2.14G
let zout = v(out)
let runit = 1/real(1/zout - 1/tank_ohm)
echo unit_ro_ohm = $&runit
.endc
.end
