* Large-signal factor c on a copy of bias_trim and gm_replica with forced taps

.param c_code=10 c_cm=0.82 c_step=0.1
.if (reference_copies == 1)
vc_vdd c_vdd 0 {vdd}
vc_vref c_vref_src 0 1.0
rc_vref c_vref_src c_vref 100
vc_code4 c_code4 0 {vdd*floor(c_code/16)}
vc_code3 c_code3 0 {vdd*(floor(c_code/8)-2*floor(c_code/16))}
vc_code2 c_code2 0 {vdd*(floor(c_code/4)-2*floor(c_code/8))}
vc_code1 c_code1 0 {vdd*(floor(c_code/2)-2*floor(c_code/4))}
vc_code0 c_code0 0 {vdd*(c_code-2*floor(c_code/2))}
vc_rep c_rep_en 0 {vdd}
vc_done c_done 0 0
vc_bias_on c_bias_on 0 {vdd}
vc_sp c_sp 0 {c_cm+c_step/2}
vc_sn c_sn 0 {c_cm-c_step/2}
xbias_c c_vref c_code4 c_code3 c_code2 c_code1 c_code0 c_done c_bias_on c_vbias c_vcg c_itail c_itail_cmp c_vdd 0
+ bias_trim
xrep_c c_vref c_itail c_rep_en c_dp c_dn c_sp c_sn c_vdd 0 gm_replica
xc_cmp c_itail_cmp c_itail_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=2
.endif

.control
* taps of the trim copy at the found code, replica on
alterparam ts_code = $trim_code
alterparam ts_rep = 1
alterparam c_code = $trim_code
reset
op
let tap_cm = (v(ts_sp) + v(ts_sn)) / 2
let tap_step = v(ts_sp) - v(ts_sn)
set cm_value = $&tap_cm
set large_step = $&tap_step

* forced steps, large and small, around the same common mode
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
set c_large = $&c_large
echo replica_gain_large = $&gain_large
echo replica_gain_small = $&gain_small
echo c_large = $c_large

* leave the copy with no step and the trim copy's replica off
alterparam c_step = 0
alterparam ts_rep = 0
.endc
