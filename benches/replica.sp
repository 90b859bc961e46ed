Replica and bias: large-signal factor and gain over the trim range
vdd vdd 0 {vdd}
.include benches/trim_search.inc

* R_REP of the copy itself
.include benches/rrep_measure.inc

.control
* gain ratio at every code
echo gain ratio sweep
alterparam ts_rep = 1
set ratio_list = ( )
set offset_list = ( )
set tail_list = ( )
set side_list = ( )
set code_value = 0
repeat 32
  alterparam ts_code = $code_value
  reset
  op
  let ratio = (v(ts_dp) - v(ts_dn)) / (v(ts_sp) - v(ts_sn))
  let drain_offset = (v(ts_dp) + v(ts_dn)) / 2 - (v(ts_sp) + v(ts_sn)) / 2
  let tail_ma = 1e3 * (2 * v(xrep.top) - v(ts_dp) - v(ts_dn)) / $reference_rrep
  let side_ma = (tail_ma + 1e3 * abs(v(ts_dp) - v(ts_dn)) / $reference_rrep) / 2
  echo code $code_value ratio $&ratio drain_offset $&drain_offset tail_ma $&tail_ma side_ma $&side_ma
  set ratio_list = ( $ratio_list $&ratio )
  set offset_list = ( $offset_list $&drain_offset )
  set tail_list = ( $tail_list $&tail_ma )
  set side_list = ( $side_list $&side_ma )
  let code_next = $code_value + 1
  set code_value = $&code_next
end

* ratios and drain offsets as vectors over the code
let sig_ratio = vector(32)
let sig_drain_offset = vector(32)
set code_value = 0
foreach value $ratio_list
  let sig_ratio[$code_value] = $value
  let code_next = $code_value + 1
  set code_value = $&code_next
end
set code_value = 0
foreach value $offset_list
  let sig_drain_offset[$code_value] = $value
  let code_next = $code_value + 1
  set code_value = $&code_next
end

* tail current through both R_REP, and the larger side's, at the held code and the search's largest trial
let sig_tail_ma = vector(32)
let sig_side_ma = vector(32)
set code_value = 0
foreach value $tail_list
  let sig_tail_ma[$code_value] = $value
  let code_next = $code_value + 1
  set code_value = $&code_next
end
set code_value = 0
foreach value $side_list
  let sig_side_ma[$code_value] = $value
  let code_next = $code_value + 1
  set code_value = $&code_next
end
let tail_ma_at_code = sig_tail_ma[$trim_code]
let side_ma_at_code = sig_side_ma[$trim_code]
let tail_ma_search_max = 0
let side_ma_search_max = 0
foreach weight 16 8 4 2 1
  let trial = floor($trim_code / (2 * $weight)) * 2 * $weight + $weight
  let tail_trial = sig_tail_ma[$&trial]
  let side_trial = sig_side_ma[$&trial]
  if tail_trial gt tail_ma_search_max
    let tail_ma_search_max = tail_trial
  end
  if side_trial gt side_ma_search_max
    let side_ma_search_max = side_trial
  end
end
echo "tail_ma_at_code = $&tail_ma_at_code"
echo "side_ma_at_code = $&side_ma_at_code"
echo "tail_ma_search_max = $&tail_ma_search_max"
echo "side_ma_search_max = $&side_ma_search_max"
.endc

.include benches/replica_measure.inc

.control

* taps at the found code
alterparam ts_code = $trim_code
reset
op
let tap_cm = (v(ts_sp) + v(ts_sn)) / 2
let tap_step = v(ts_sp) - v(ts_sn)
let drain_cm = (v(ts_dp) + v(ts_dn)) / 2
echo tap_cm = $&tap_cm
let tap_step_mv = tap_step * 1e3
echo tap_step_mv = $&tap_step_mv
echo drain_cm_at_code = $&drain_cm
let supply_power = -i(vts_vdd) * v(ts_vdd) * 1e3
echo calibration_bias_replica_mw = $&supply_power
.endc

* large-signal factor at the found code
.include benches/c_large.inc

.control
echo r_rep_ohm = $reference_rrep
let r_rep_target = 4 / ($c_large * 38e-3)
echo r_rep_target_ohm = $&r_rep_target
rusage time
.endc
.end
