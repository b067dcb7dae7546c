* kaolna bench fixture
* The pad sources and the bench current come from bench/supplies.spice, or from the startup bench's own ramps.

* supplies, each through its own bond wire from its pad
Lbw1 vdd_pad vdd_bw 1n
Rbw1 vdd_bw vdd 0.1
Lbw2 dump_pad dump_bw 1n
Rbw2 dump_bw vdd_dump 0.1

* gain pins through 1 kohm
Rgc0 pin0 gc0 1k
Rgc1 pin1 gc1 1k
Rgc2 pin2 gc2 1k

Xdut rfin rfout gc0 gc1 gc2 ibias vdd vdd_dump 0 kaolna_lna

* mixer-input load, 300 fF || 2 kohm
XCmix rfout 0 cap_cmim w=14u l=14u m=1
XRmix rfout 0 0 rppd w=0.5u l=3.5u m=1 b=0
