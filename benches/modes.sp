Mulra mode changes: bypass in and out, power-down and wake, with 2.44 GHz tone windows
.include spice/inductor_q10.spice
.include spice/mixer_input.spice
.include spice/mulra.spice

.param mode_code=16 t_step=1n

* KLU solves this transient faster than the default solver.
.options klu method=gear

* Timeline (us): amplifying from an operating point, bypass from 1 to 4, pd from 8 to 10,
* the end at 15.02. The measure block takes the same times.
.param t_bypass=1u t_exit=4u t_pd=8u t_wake=10u

* Supply, reference, and the mixer model on a supply of its own, so that vdd carries the macro alone
vdd vdd 0 {vdd}
vref_src vref_src 0 1.0
rref_src vref_src vref 100
vmixer_bias vb 0 0.55
vmixer_vdd mixer_vdd 0 {vdd}

* Held code and done, replica and comparator off
vcode4 code4_src 0 {vdd*floor(mode_code/16)}
vcode3 code3_src 0 {vdd*(floor(mode_code/8)-2*floor(mode_code/16))}
vcode2 code2_src 0 {vdd*(floor(mode_code/4)-2*floor(mode_code/8))}
vcode1 code1_src 0 {vdd*(floor(mode_code/2)-2*floor(mode_code/4))}
vcode0 code0_src 0 {vdd*(mode_code-2*floor(mode_code/2))}
vdone done_src 0 {vdd}
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
rdone done_src done 1k
rrep_en rep_en 0 1k
rcmp_clk cmp_clk 0 1k

* Mode controls as the mode table gives them, 1 ns edges through 1 kohm
vbias_on bias_on_src 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+t_step} 0 {t_wake} 0 {t_wake+t_step} {vdd})
vcore_on core_on_src 0 pwl(0 {vdd} {t_bypass} {vdd} {t_bypass+t_step} 0 {t_exit} 0 {t_exit+t_step} {vdd}
+ {t_pd} {vdd} {t_pd+t_step} 0 {t_wake} 0 {t_wake+t_step} {vdd})
vbyp_on byp_on_src 0 pwl(0 0 {t_bypass} 0 {t_bypass+t_step} {vdd} {t_exit} {vdd} {t_exit+t_step} 0)
rbias_on bias_on_src bias_on 1k
rcore_on core_on_src core_on 1k
rbyp_on byp_on_src byp_on 1k

* Tone windows: -40 dBm available behind 50 ohm, on for 12 ns from each start time (us):
* 0.6 1.1 1.25 1.5 2 3.5 4.5 5 5.5 6 7.5 10.5 11 12 13 15. The measure block lists the same starts.
vwindow window 0 pwl(0 0
+ 0.6u 0 {0.6u+0.1n} 1 {0.6u+12n} 1 {0.6u+12.1n} 0
+ 1.1u 0 {1.1u+0.1n} 1 {1.1u+12n} 1 {1.1u+12.1n} 0
+ 1.25u 0 {1.25u+0.1n} 1 {1.25u+12n} 1 {1.25u+12.1n} 0
+ 1.5u 0 {1.5u+0.1n} 1 {1.5u+12n} 1 {1.5u+12.1n} 0
+ 2.0u 0 {2.0u+0.1n} 1 {2.0u+12n} 1 {2.0u+12.1n} 0
+ 3.5u 0 {3.5u+0.1n} 1 {3.5u+12n} 1 {3.5u+12.1n} 0
+ 4.5u 0 {4.5u+0.1n} 1 {4.5u+12n} 1 {4.5u+12.1n} 0
+ 5.0u 0 {5.0u+0.1n} 1 {5.0u+12n} 1 {5.0u+12.1n} 0
+ 5.5u 0 {5.5u+0.1n} 1 {5.5u+12n} 1 {5.5u+12.1n} 0
+ 6.0u 0 {6.0u+0.1n} 1 {6.0u+12n} 1 {6.0u+12.1n} 0
+ 7.5u 0 {7.5u+0.1n} 1 {7.5u+12n} 1 {7.5u+12.1n} 0
+ 10.5u 0 {10.5u+0.1n} 1 {10.5u+12n} 1 {10.5u+12.1n} 0
+ 11.0u 0 {11.0u+0.1n} 1 {11.0u+12n} 1 {11.0u+12.1n} 0
+ 12.0u 0 {12.0u+0.1n} 1 {12.0u+12n} 1 {12.0u+12.1n} 0
+ 13.0u 0 {13.0u+0.1n} 1 {13.0u+12n} 1 {13.0u+12.1n} 0
+ 15.0u 0 {15.0u+0.1n} 1 {15.0u+12n} 1 {15.0u+12.1n} 0)
btone tone 0 v = v(window) * 6.325m * sin(2 * 3.14159265358979 * 2.44e9 * time)
rsource tone rf_in 50

* Device under test, its mixer load, and the trim search's copies for the code
xdut rf_in rf_out vref code4 code3 code2 code1 code0 cmp_clk rep_en done bias_on core_on byp_on cmp vdd 0 mulra
ccmp_load cmp 0 5f
xmixer rf_out mix_gate vb mixer_vdd 0 mixer_input
.include benches/trim_search.inc

.control
set num_threads=1

* Hold the searched code, drop the copies
alterparam mode_code = $trim_code
alterparam reference_copies = 0
reset

save v(rf_in) v(mix_gate) i(vdd) v(vdd) i(vref_src)
tran 1n 15.02u 0 5n

* Signals, windows and supply intervals for the figures
let sig_in = v(rf_in)
let sig_out = v(mix_gate)
let sig_idd = i(vdd)
let sig_vdd = v(vdd)
let sig_iref = i(vref_src)
compose window_start values 0.6u 1.1u 1.25u 1.5u 2u 3.5u 4.5u 5u 5.5u 6u 7.5u 10.5u 11u 12u 13u 15u
compose window_delay values 0 0.1 0.25 0.5 1 2.5 0.5 1 1.5 2 3.5 0.5 1 2 3 5
set bypass_from = 2.1u
set bypass_to = 3.4u
set pd_from = 9u
set pd_to = 10u
.endc

.include benches/modes_measure.inc

.control
rusage time
.endc
.end
