* Replica ratio figures

* The bench leaves two vectors over the codes 0 to 31 in the current plot: sig_ratio, the
* drain difference over the tap difference, and sig_drain_offset, the drains' common mode
* less the taps' midpoint (V).
.control

* Ends of the range
let ratio_code0 = sig_ratio[0]
let ratio_code31 = sig_ratio[length(sig_ratio) - 1]
echo "ratio_code0 = $&ratio_code0"
echo "ratio_code31 = $&ratio_code31"

* Least step between neighbouring codes; monotonic when every step rises
let last = length(sig_ratio) - 1
let ratio_steps = sig_ratio[1,$&last] - sig_ratio[0,$&last - 1]
let ratio_least_step = vecmin(ratio_steps)
let ratio_monotonic = ratio_least_step gt 0
echo "ratio_least_step = $&ratio_least_step"
echo "ratio_monotonic = $&ratio_monotonic"

* Drains' greatest distance from the taps' midpoint
let drain_offset_max_mv = 1e3*vecmax(abs(sig_drain_offset))
echo "drain_offset_max_mv = $&drain_offset_max_mv"
.endc
