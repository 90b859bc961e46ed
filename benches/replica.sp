Replica and bias: large-signal factor and gain over the trim range
vdd vdd 0 {vdd}
.include benches/trim_search.inc

* R_REP of the copy itself
.include benches/rrep_measure.inc

.control
* gain ratio at every code
echo gain ratio sweep
alterparam ts_rep = 1
set ratio_prev = 0
set least_step = 1e3
set monotonic = 1
set cm_low = 1e3
set cm_high = 0
set code_value = 0
repeat 32
  alterparam ts_code = $code_value
  reset
  op
  let ratio = (v(ts_dp) - v(ts_dn)) / (v(ts_sp) - v(ts_sn))
  let drain_cm = (v(ts_dp) + v(ts_dn)) / 2
  let step = ratio - $ratio_prev
  if $code_value gt 0
    if step lt $least_step
      set least_step = $&step
    end
    if step le 0
      set monotonic = 0
    end
  end
  if drain_cm lt $cm_low
    set cm_low = $&drain_cm
  end
  if drain_cm gt $cm_high
    set cm_high = $&drain_cm
  end
  echo code $code_value ratio $&ratio drain_cm $&drain_cm
  set ratio_prev = $&ratio
  if $code_value eq 0
    echo ratio_code0 = $&ratio
  end
  if $code_value eq 31
    echo ratio_code31 = $&ratio
  end
  let code_next = $code_value + 1
  set code_value = $&code_next
end
echo ratio_monotonic = $monotonic
echo ratio_least_step = $least_step
echo drain_cm_min = $cm_low
echo drain_cm_max = $cm_high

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
