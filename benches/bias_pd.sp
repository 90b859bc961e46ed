Mulra bias power-down: start-up from all-off, power-down current and wake

.include spice/inductor_q10.spice
.include spice/mixer_input.spice
.include spice/mulra.spice

* Timeline (us): supply and bias_on ramp 0 to 1, bias_on falls at 5, power-down current
* averaged over 8 to 10, bias_on rises at 10, end at 16. done stays high and rep_en and
* cmp_clk low throughout, and core_on follows bias_on, so the held code and the core's cascode
* gate see every change.
.param t_ramp=1u t_off=5u t_pd0=8u t_pd1=10u t_on=10u t_end=16u
.param held_code=16

* Supply and reference
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vref_src vref_src 0 pwl(0 0 {t_ramp} 1.0)
rref_src vref_src vref 100

* Controls through 1 kohm, code held at the searched value
vcode4 code4_src 0 pwl(0 0 {t_ramp} {vdd*floor(held_code/16)})
vcode3 code3_src 0 pwl(0 0 {t_ramp} {vdd*(floor(held_code/8)-2*floor(held_code/16))})
vcode2 code2_src 0 pwl(0 0 {t_ramp} {vdd*(floor(held_code/4)-2*floor(held_code/8))})
vcode1 code1_src 0 pwl(0 0 {t_ramp} {vdd*(floor(held_code/2)-2*floor(held_code/4))})
vcode0 code0_src 0 pwl(0 0 {t_ramp} {vdd*(held_code-2*floor(held_code/2))})
vdone done_src 0 pwl(0 0 {t_ramp} {vdd})
vbias_on bias_on_src 0 pwl(0 0 {t_ramp} {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
vrep_en rep_en_src 0 0
vcmp_clk cmp_clk_src 0 0
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
rdone done_src done 1k
rbias_on bias_on_src bias_on 1k
rrep_en rep_en_src rep_en 1k
rcmp_clk cmp_clk_src cmp_clk 1k

* Amplifying whenever the bias is on, as the mode table gives it with done high
rcore_on bias_on_src core_on 1k
rbyp_on byp_on 0 1k

* Macro on vdd, the mixer load on a supply of its own
vsource source_emf 0 0
rsource source_emf rf_in 50
xdut rf_in rf_out vref code4 code3 code2 code1 code0 cmp_clk rep_en done bias_on core_on byp_on cmp vdd 0 mulra
ccmp cmp 0 5f
vmixer_bias vb 0 0.55
vmixer_vdd mixer_vdd 0 pwl(0 0 {t_ramp} {vdd})
xmixer rf_out mix_gate vb mixer_vdd 0 mixer_input

* Code: the trim search on a copy of bias_trim and gm_replica
.include benches/trim_search.inc

.control
set num_threads=1

* Hold the searched code and drop the copies
alterparam held_code = $trim_code
alterparam reference_copies = 0
reset

* Start up, power down and wake
save v(vdd) i(vdd) i(vref_src) v(xdut.vbias) v(xdut.vcg) v(bias_on)
tran 5n 16u 0 5n uic

* Power-down current from vdd and from the reference, positive
meas tran pd_supply avg i(vdd) from=8u to=10u
meas tran pd_reference avg i(vref_src) from=8u to=10u
let pd_current_ua = -pd_supply*1e6
let pd_reference_ua = -pd_reference*1e6
echo "pd_current_ua = $&pd_current_ua"
echo "pd_reference_ua = $&pd_reference_ua"
meas tran vbias_pd find v(xdut.vbias) at=9.9u
meas tran vcg_pd find v(xdut.vcg) at=9.9u
let vbias_pd_mv = 1e3*vbias_pd
let vcg_pd_mv = 1e3*vcg_pd
echo "vbias_pd_mv = $&vbias_pd_mv"
echo "vcg_pd_mv = $&vcg_pd_mv"

* Supply current just before power-down, for scale
meas tran on_supply avg i(vdd) from=4.5u to=5u
let on_current_ma = -on_supply*1e3
echo "on_current_ma = $&on_current_ma"

* Settling within 1% of the final value, after the ramp and after the wake
meas tran vbias_end find v(xdut.vbias) at=16u
meas tran vcg_end find v(xdut.vcg) at=16u
let vbias_error = abs(v(xdut.vbias) - vbias_end)/vbias_end
let vcg_error = abs(v(xdut.vcg) - vcg_end)/vcg_end
meas tran vbias_wake_last when vbias_error=0.01 cross=last
meas tran vcg_wake_last when vcg_error=0.01 cross=last
let wake_vbias_us = 1e6*(vbias_wake_last - 10u)
let wake_vcg_us = 1e6*(vcg_wake_last - 10u)
echo "wake_vbias_us = $&wake_vbias_us"
echo "wake_vcg_us = $&wake_vcg_us"

* Start-up from all-off, from the start of the supply ramp, against the values just before power-down
meas tran vbias_on find v(xdut.vbias) at=4.9u
meas tran vcg_on find v(xdut.vcg) at=4.9u
let vbias_start = abs(v(xdut.vbias) - vbias_on)/vbias_on
let vcg_start = abs(v(xdut.vcg) - vcg_on)/vcg_on
meas tran vbias_start_last when vbias_start=0.01 cross=last from=0 to=4.9u
meas tran vcg_start_last when vcg_start=0.01 cross=last from=0 to=4.9u
let startup_vbias_us = 1e6*vbias_start_last
let startup_vcg_us = 1e6*vcg_start_last
echo "startup_vbias_us = $&startup_vbias_us"
echo "startup_vcg_us = $&startup_vcg_us"

* The bias before power-down against after the wake
let restart_vbias_mv = 1e3*(vbias_end - vbias_on)
echo "restart_vbias_mv = $&restart_vbias_mv"
rusage time
.endc
.end
