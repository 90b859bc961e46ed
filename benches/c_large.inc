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
* Taps of the trim copy at the found code, replica on. Values that outlive an operating
* point are kept in variables, since each op starts a new plot.
let c_high = v(ts_vdd)
set c_high = $&c_high
alter vts_rep = $c_high
alter vts_done = 0
op
let tap_cm = (v(ts_sp) + v(ts_sn)) / 2
let tap_step = v(ts_sp) - v(ts_sn)
set cm_value = $&tap_cm
set large_step = $&tap_step

* Found code on the forced copy
let c_level = $c_high*floor($trim_code/16)
alter vc_code4 = $&c_level
let c_level = $c_high*(floor($trim_code/8) - 2*floor($trim_code/16))
alter vc_code3 = $&c_level
let c_level = $c_high*(floor($trim_code/4) - 2*floor($trim_code/8))
alter vc_code2 = $&c_level
let c_level = $c_high*(floor($trim_code/2) - 2*floor($trim_code/4))
alter vc_code1 = $&c_level
let c_level = $c_high*($trim_code - 2*floor($trim_code/2))
alter vc_code0 = $&c_level

* Forced steps, large and small, around the same common mode
let c_level = $cm_value + $large_step/2
alter vc_sp = $&c_level
let c_level = $cm_value - $large_step/2
alter vc_sn = $&c_level
op
let out_large_pos = v(c_dp) - v(c_dn)
set out_lp = $&out_large_pos
let c_level = $cm_value - $large_step/2
alter vc_sp = $&c_level
let c_level = $cm_value + $large_step/2
alter vc_sn = $&c_level
op
let out_large_neg = v(c_dp) - v(c_dn)
set out_ln = $&out_large_neg
let c_level = $cm_value + 0.5e-3
alter vc_sp = $&c_level
let c_level = $cm_value - 0.5e-3
alter vc_sn = $&c_level
op
let out_small_pos = v(c_dp) - v(c_dn)
set out_sp = $&out_small_pos
let c_level = $cm_value - 0.5e-3
alter vc_sp = $&c_level
let c_level = $cm_value + 0.5e-3
alter vc_sn = $&c_level
op
let out_small_neg = v(c_dp) - v(c_dn)
let gain_large = ($out_lp - $out_ln) / (2 * $large_step)
let gain_small = ($out_sp - out_small_neg) / 2e-3
let c_large = gain_large / gain_small
set c_large = $&c_large
echo replica_gain_large = $&gain_large
echo replica_gain_small = $&gain_small
echo c_large = $c_large

* Leave the copy with no step and the trim copy's replica off, in the sources and in
* the parameters that a later reset reads
alter vc_sp = $cm_value
alter vc_sn = $cm_value
alter vts_rep = 0
alter vts_done = $c_high
alterparam c_code = $trim_code
alterparam c_cm = $cm_value
alterparam c_step = 0
alterparam ts_rep = 0
.endc
