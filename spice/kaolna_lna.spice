* kaolna LNA macro
.subckt kaolna_lna rfin rfout gc0 gc1 gc2 en ibias vdd vdd_dump vss

* off-core coils
XLg rfin rfg coil l=9.9n
XLs src vss coil l=0.57n
XLd vdd out coil l=3.7n

* leaves
Xinput rfg src casc vg vss lna_input
Xsteer casc out vdd_dump vq gl0 gd0 gl1 gd1 gl2 gd2 vss lna_steer
Xdrv gc0 gc1 gc2 gl0 gd0 gl1 gd1 gl2 gd2 vq vdd vss lna_drv
Xload out vdd vdd_dump vss lna_load
Xbias ibias en vg vq vbn vdd vss lna_bias
Xbuf out rfout vbn en vdd vss lna_buf

* estimated loads of the top-level routes between leaves and to the pads, which no layout draws yet;
* lna_drv, still a schematic, carries its inner wiring and the routes of gl*, gd* and vq
Cwrfg rfg vss 30f
Cwsrc src vss 20f
Cwcasc casc vss 20f
Cwout out vss 30f
Cwrfout rfout vss 20f
Cwvbn vbn vss 20f
.ends kaolna_lna
