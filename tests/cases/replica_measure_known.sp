Replica ratio measure on known vectors
* The ratio rises from 0.6 by 0.02 a code, with its least step of 0.005
* between codes 20 and 21. The drains sit up to 12 mV under the taps.
vdummy dummy 0 0
rdummy dummy 0 1k

.control
op
let codes = vector(32)
let sig_ratio = 0.6 + 0.02*codes
let sig_ratio[21] = sig_ratio[20] + 0.005
let sig_ratio[22] = sig_ratio[21] + 0.02
let sig_drain_offset = -0.001*codes/4
let sig_drain_offset[5] = 0.004
.endc

.include ../../benches/replica_measure.inc
.end
