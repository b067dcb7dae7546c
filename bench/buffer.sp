* kaolna output buffer bench

* ideal supply, en asserted
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* out on vdd, as the tank coil holds it in the macro, with the test signal
Vout out 0 dc {vdd} ac 1

* sink gate from an ideal source, which the control block sets so that the follower
* carries its 3 mA as the bias cell holds it in the macro
Vbn vbn 0 dc 0.5

Xbuf out rfout vbn en vdd 0 lna_buf

* mixer-input load, 300 fF || 2 kohm, as in bench/fixture.spice
XCmix rfout 0 cap_cmim w=14u l=14u m=1
XRmix rfout 0 0 rppd w=0.5u l=3.5u m=1 b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* find the sink gate voltage at which the follower carries 3 mA. With en high
* vdd feeds nothing else, so its current is the follower's.
dc Vbn 0.2 1.0 1m
let i_follower = -i(vdd)
meas dc vbn_set find v(vbn) when i_follower=3m
alter Vbn dc = vbn_set

* operating point on that gate voltage
op
let i_follower = -i(vdd)
wrdata op.txt v(vdd) v(out) v(vbn) v(rfout) i_follower

* loss from out to rfout across the band
ac lin 7 2.11G 2.17G
wrdata gain.txt v(rfout) v(out)
.endc
.end
