* kaolna poly resistor noise check
* A 1 A AC current into each resistor gives its impedance, and .noise its voltage density.

Iin1 0 a dc 0 ac 1
XRppd a 0 0 rppd w=0.5u l=20u m=1 b=0
Iin2 0 b dc 0 ac 1
XRsil b 0 0 rsil w=0.5u l=20u m=1 b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* impedance of each resistor
ac lin 1 1meg 1meg
let rppd_ohm = real(v(a))
let rsil_ohm = real(v(b))
wrdata resistance.txt rppd_ohm rsil_ohm

* voltage noise density of each
noise v(a) iin1 lin 1 1meg 1meg
setplot noise1
let rppd_v2hz = onoise_spectrum^2
wrdata noise_rppd.txt rppd_v2hz
destroy all
noise v(b) iin2 lin 1 1meg 1meg
setplot noise1
let rsil_v2hz = onoise_spectrum^2
wrdata noise_rsil.txt rsil_v2hz
.endc
.end
