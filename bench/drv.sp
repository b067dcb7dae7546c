* kaolna gate driver line impedance bench
.param state=0

* supply through its bond wire from the pad
Vsup vdd_pad 0 {vdd}
Lbw vdd_pad vdd_bw 1n
Rbw vdd_bw vdd 0.1

* gain pins, all low or all high, through 1 kohm
Vgc0 pin0 0 {state*vdd}
Vgc1 pin1 0 {state*vdd}
Vgc2 pin2 0 {state*vdd}
Rgc0 pin0 gc0 1k
Rgc1 pin1 gc1 1k
Rgc2 pin2 gc2 1k

Xdrv gc0 gc1 gc2 gl0 gd0 gl1 gd1 gl2 gd2 vq vdd 0 lna_drv

* 1 A into one line at a time, switched on in the control block
Igl0 0 gl0 dc 0 ac 0
Igd0 0 gd0 dc 0 ac 0
Igl1 0 gl1 dc 0 ac 0
Igd1 0 gd1 dc 0 ac 0
Igl2 0 gl2 dc 0 ac 0
Igd2 0 gd2 dc 0 ac 0

.save gl0 gd0 gl1 gd1 gl2 gd2 vq vdd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* line levels, then each line's impedance, with the pins low and then high
foreach state 0 1
  alterparam state=$state
  reset
  op
  wrdata op_s{$state}.txt v(vq) v(gl0) v(gd0) v(gl1) v(gd1) v(gl2) v(gd2)
  foreach line gl0 gd0 gl1 gd1 gl2 gd2
    alter @i{$line}[acmag]=1
    ac lin 7 2.11G 2.17G
    let z_ohm = mag(v({$line}))
    wrdata z_s{$state}_{$line}.txt z_ohm
    alter @i{$line}[acmag]=0
  end
end
.endc
.end
