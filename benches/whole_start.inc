* Whole circuit with its logic, from the supply ramp to the reset's release

.include spice/inductor_q10.spice
.include spice/mixer_input.spice
.include spice/mulra.spice
.include spice/mulra_cal_cosim.spice

* KLU solves this transient faster than the default solver (it would break .noise).
* Trapezoidal integration, because with gear one mismatch sample stopped on a
* time step too small 15 ns into the tone.
.options klu method=trap

* Supply ramp from 0 to 0.5 us and reset released at 1.3 us. A ramp this fast stalled at
* -40 C until M_HOLD gave the core's cascode node a DC path.
.param t_ramp=0.5u t_rst=1.3u

* Supply, reference, clock and reset
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vref_src vref_src 0 pwl(0 0 {t_ramp} 1.0)
rref_src vref_src vref 100
vclk clk_src 0 pulse(0 {vdd} 0.3u 1n 1n 49n 100n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vdd})
rrst rst_src rst_n 1k

* Amplifying mode: bypass held low; pd through 1 kohm from the source pd_src that the bench gives
rbypass bypass 0 1k
rpd pd_src pd 1k

* Device under test and its logic on vdd, the mixer load on a supply of its own so that vdd carries the macro alone.
* They join only the last load, where the bench drops the reference copies: Icarus runs once a process, and
* the operating points of the copies solve faster without them.
.if (reference_copies == 0)
xdut rf_in rf_out vref code4 code3 code2 code1 code0 cmp_clk rep_en done bias_on core_on byp_on cmp vdd 0 mulra
xlogic clk rst_n cmp bypass pd code4 code3 code2 code1 code0 cmp_clk rep_en done cal_sat
+ core_on byp_on bias_on vdd 0 mulra_cal_cosim
vmixer_bias vb 0 0.55
vmixer_vdd mixer_vdd 0 pwl(0 0 {t_ramp} {vdd})
xmixer rf_out gate vb mixer_vdd 0 mixer_input
.endif

* Reference code: the trim search on a copy of bias_trim and gm_replica
.include benches/trim_search.inc
