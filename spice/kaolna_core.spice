* kaolna core
.subckt kaolna_core rfg src out rfout gc0 gc1 gc2 en ibias vdd vdd_dump vss

* leaves
Xinput rfg src casc vg vss lna_input
Xsteer casc out vdd_dump vq gl0 gd0 gl1 gd1 gl2 gd2 vss lna_steer
Xdrv gc0 gc1 gc2 gl0 gd0 gl1 gd1 gl2 gd2 vq vdd vss lna_drv
Xload out vdd vdd_dump vss lna_load
Xbias ibias en vg vq vbn vdd vss lna_bias
Xbuf out rfout vbn en vdd vss lna_buf

* ESD pairs
Xesdrfgup vdd rfg vss diodevdd_2kv
Xesdrfgdown vdd rfg vss diodevss_2kv
Xesdsrcup vdd src vss diodevdd_2kv
Xesdsrcdown vdd src vss diodevss_2kv
* Two diodes in series from out to vdd, since one alone conducts over 10 uA at ff_hot on the peaks at compression
Xesdoutup1 esdout_mid out vss diodevdd_2kv
Xesdoutup2 vdd esdout_mid vss diodevdd_2kv
Xesdoutdown vdd out vss diodevss_2kv

.ends kaolna_core
