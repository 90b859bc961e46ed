* Comparator kickback and resolution time of one decision

* The bench leaves the vectors sig_tap_diff, sig_drain_diff, sig_latch_diff and sig_clock in
* the current transient plot and sets the variables side (1 or -1), settled_at (a time before
* the clock edge) and half_supply. This block updates kick_worst, resolve_worst and unresolved.
.control

* Clock edge and the moment the latch has swung half the supply toward the side
meas tran clock_edge when sig_clock=half_supply rise=1
let latch_level = $side*half_supply
let decided = -1
meas tran decided when sig_latch_diff=$&latch_level cross=1

* Movement of either difference from before the clock to the decision
if decided lt 0
  echo "unresolved: no decision within the transient at 0.1 mV overdrive, side $side"
  let unresolved_next = $unresolved + 1
  set unresolved = $&unresolved_next
else
  meas tran tap_before find sig_tap_diff at=$settled_at
  meas tran drain_before find sig_drain_diff at=$settled_at
  meas tran tap_at find sig_tap_diff at=decided
  meas tran drain_at find sig_drain_diff at=decided
  let resolve = (decided - clock_edge)*1e9
  let kick = 1e3*max(abs(tap_at - tap_before), abs(drain_at - drain_before))
  let resolve_worst = max(resolve, $resolve_worst)
  let kick_worst = max(kick, $kick_worst)
  set resolve_worst = "$&resolve_worst"
  set kick_worst = "$&kick_worst"
end
.endc
