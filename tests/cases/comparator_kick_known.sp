Comparator kickback and resolution measure on known waveforms
* The clock crosses half the supply at 10 ns and the latch difference
* reaches half the supply at 15 ns, so the decision takes 5 ns. By then the
* tap difference has moved 0.3 mV and the drain difference 0.5 mV.
vclock sig_clock 0 pwl(0 0 9.9n 0 10.1n 1.2 40n 1.2)
vlatch sig_latch 0 pwl(0 0 10n 0 20n 1.2 40n 1.2)
vtap sig_tap 0 pwl(0 0.1 11n 0.1 14n 0.1003 40n 0.1003)
vdrain sig_drain 0 pwl(0 0.1 11n 0.1 14n 0.0995 40n 0.0995)
rload sig_clock 0 1k

.control
tran 10p 40n
let sig_clock = v(sig_clock)
let sig_latch_diff = v(sig_latch)
let sig_tap_diff = v(sig_tap)
let sig_drain_diff = v(sig_drain)
let half_supply = 0.6
set side = 1
set settled_at = 4n
set kick_worst = 0
set resolve_worst = 0
set unresolved = 0
.endc

.include ../../benches/comparator_kick_measure.inc

.control
echo "kickback_mv = $kick_worst"
echo "resolve_ns = $resolve_worst"
echo "unresolved_sides = $unresolved"
.endc
.end
