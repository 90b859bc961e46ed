Mulra whole circuit: start-up, calibration, power, gm probe and 2.44 GHz tone

.include spice/inductor_q10.spice
.include spice/mixer_input.spice
.include spice/mulra.spice
.include spice/mulra_cal_cosim.spice

* The logic joins only the last load, before the transient: Icarus runs once a process
.param cal_logic=0

* KLU solves this transient faster than the default solver (it would break .noise).
* Trapezoidal integration, because with gear one mismatch sample stopped on a
* time step too small 15 ns into the tone.
.options klu method=trap

* Timeline (us): supply ramp 0 to 2, reset released at 2.8, done by 8.8 at the latest (60 cycles),
* power window 8.9 to 9.9, 10 MHz gm probe 9.9 to 10.3, tone from 10.32 to the end at 10.36.
* The ramp takes 2 us because a faster one drags the core's cascode node up through its
* extracted coupling to out while M1 and M2 are both off, and at -40 C the kit's RF model
* then takes femtosecond steps.
.param t_ramp=2u t_rst=2.8u t_probe0=9.9u t_probe1=10.3u t_tone=10.32u

* Supply, reference, clock and reset
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vref_src vref_src 0 pwl(0 0 {t_ramp} 1.0)
rref_src vref_src vref 100
vclk clk_src 0 pulse(0 {vdd} 0.3u 1n 1n 49n 100n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vdd})
rrst rst_src rst_n 1k

* Amplifying mode: bypass and pd held low
rbypass bypass 0 1k
rpd pd 0 1k

* RF source: the gm probe, cancelled after four periods, then the -40 dBm tone
vprobe_on rf_a 0 sin(0 2m 10meg {t_probe0} 0 0)
vprobe_off rf_b rf_a sin(0 -2m 10meg {t_probe1} 0 0)
vtone rf_c rf_b sin(0 6.325m 2.44g {t_tone} 0 0)
rsource rf_c rf_in 50

* Break the time step every 40 ps in the tone window only. Left to grow there, the step
* stopped one mismatch sample with "timestep too small" 17 ns into the tone.
vstep step 0 pulse(0 1 {t_tone} 10p 10p 0 40p)
rstep step 0 1k

* Device under test and its logic on vdd, the mixer load on a supply of its own so that vdd carries the macro alone
xdut rf_in rf_out vref code4 code3 code2 code1 code0 cmp_clk rep_en done bias_on core_on byp_on cmp vdd 0 mulra
xlogic clk rst_n cmp bypass pd code4 code3 code2 code1 code0 cmp_clk rep_en done cal_sat
+ core_on byp_on bias_on vdd 0 mulra_cal_cosim
vmixer_bias vb 0 0.55
vmixer_vdd mixer_vdd 0 pwl(0 0 {t_ramp} {vdd})
xmixer rf_out gate vb mixer_vdd 0 mixer_input

* Reference: the trim search on a copy of bias_trim and gm_replica, its loads and its large-signal factor
.include benches/trim_search.inc
.include benches/rrep_measure.inc
.include benches/c_large.inc

.control
set num_threads=1
set reference_code = $trim_code

* Drop the reference copies, whose figures are taken, and join the logic
alterparam reference_copies = 0
alterparam cal_logic = 1
reset

* Power up and calibrate, pausing when done rises
save v(vdd) i(vdd) v(rst_n) v(done) v(cal_sat) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rf_in) v(gate) v(xdut.xrf.src) v(xdut.xrf.gate) i(l.xdut.xrf.xls.l1)
stop when v(done) > 0.5
tran 2n 10.36u 0 10n uic

* Stop the clock after done, as the SoC may: its pulse in progress ends and no other
* follows. A run whose done never rises keeps its clock and fails on t_done.
let clock_pause = time[length(time) - 1]
let clock_high = v(vdd)[length(time) - 1]
let clock_last = 0.3u + floor((clock_pause - 0.3u)/100n)*100n
alter @vclk[pulse] = [ 0 $&clock_high $&clock_last 1n 1n 49n 1 ]
delete all

* Hold, probe and amplify
resume

* Signals and windows for the figures
let sig_vdd = v(vdd)
let sig_idd = i(vdd)
let sig_rst = v(rst_n)
let sig_done = v(done)
let sig_code4 = v(code4)
let sig_code3 = v(code3)
let sig_code2 = v(code2)
let sig_code1 = v(code1)
let sig_code0 = v(code0)
let sig_vgs = v(xdut.xrf.gate) - v(xdut.xrf.src)
let sig_ids = i(l.xdut.xrf.xls.l1)
let sig_pin = v(rf_in)
let sig_gate = v(gate)
set power_from = 8.9u
set power_to = 9.9u
set code_at = 8.85u
set probe_from = 9.95u
set probe_to = 10.3u
set tone_from = 10.345u
set tone_to = 10.36u
set clock_period = 100n
meas tran saturated find v(cal_sat) at=8.85u
.endc

.include benches/whole_measure.inc

.control
rusage time
.endc
.end
