Comparator trip measure with known brackets
* The last drain differences that left the output low and high are 101 and
* 103 mV around a 100 mV step, so the trip point is 102 mV (+2%).
vdummy dummy 0 0
rdummy dummy 0 1k

.control
op
set delta = 0.1
set drain_low = 0.101
set drain_high = 0.103
.endc

.include ../../benches/comparator_measure.inc
.end
