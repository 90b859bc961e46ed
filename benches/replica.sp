Replica and bias: large-signal factor and gain over the trim range
vdd vdd 0 {vdd}
.include benches/trim_search.inc

* second copy with forced taps for the large-signal factor
.param c_code=10 c_cm=0.82 c_step=0.1
vc_vref c_vref_src 0 1.0
rc_vref c_vref_src c_vref 100
vc_code4 c_code4 0 {vdd*floor(c_code/16)}
vc_code3 c_code3 0 {vdd*(floor(c_code/8)-2*floor(c_code/16))}
vc_code2 c_code2 0 {vdd*(floor(c_code/4)-2*floor(c_code/8))}
vc_code1 c_code1 0 {vdd*(floor(c_code/2)-2*floor(c_code/4))}
vc_code0 c_code0 0 {vdd*(c_code-2*floor(c_code/2))}
vc_rep c_rep_en 0 {vdd}
vc_sp c_sp 0 {c_cm+c_step/2}
vc_sn c_sn 0 {c_cm-c_step/2}
xbias_c c_vref c_code4 c_code3 c_code2 c_code1 c_code0 c_vbias c_itail c_itail_cmp vdd 0 bias_trim
xrep_c c_vref c_itail c_rep_en c_dp c_dn c_sp c_sn vdd 0 gm_replica
xc_cmp c_itail_cmp c_itail_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=2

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
alterparam c_code = $trim_code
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
set cm_value = $&tap_cm
set large_step = $&tap_step

* forced steps, large and small, around the same common mode
echo large-signal factor
alterparam c_cm = $cm_value
alterparam c_step = $large_step
reset
op
let out_large_pos = v(c_dp) - v(c_dn)
set out_lp = $&out_large_pos
alterparam c_step = -$large_step
reset
op
let out_large_neg = v(c_dp) - v(c_dn)
set out_ln = $&out_large_neg
alterparam c_step = 1e-3
reset
op
let out_small_pos = v(c_dp) - v(c_dn)
set out_sp = $&out_small_pos
alterparam c_step = -1e-3
reset
op
let out_small_neg = v(c_dp) - v(c_dn)
let gain_large = ($out_lp - $out_ln) / (2 * $large_step)
let gain_small = ($out_sp - out_small_neg) / 2e-3
let c_large = gain_large / gain_small
echo replica_gain_large = $&gain_large
echo replica_gain_small = $&gain_small
echo c_large = $&c_large
echo r_rep_ohm = $reference_rrep
let r_rep_target = 4 / (c_large * 38e-3)
echo r_rep_target_ohm = $&r_rep_target
rusage time
.endc
.end
