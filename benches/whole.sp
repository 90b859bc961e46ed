Mulra whole circuit: start-up, calibration, power, gm probe and 2.44 GHz tone

.include benches/whole_start.inc

* Timeline (us): after the start, done by 7.3 at the latest (60 cycles), power window
* 7.4 to 8.4, 10 MHz gm probe 8.4 to 8.8, tone from 8.82 to the end at 8.86.
.param t_probe0=8.4u t_probe1=8.8u t_tone=8.82u

* Amplifying mode: pd held low
vpd pd_src 0 0

* RF source: the gm probe, cancelled after four periods, then the -40 dBm tone
vprobe_on rf_a 0 sin(0 2m 10meg {t_probe0} 0 0)
vprobe_off rf_b rf_a sin(0 -2m 10meg {t_probe1} 0 0)
vtone rf_c rf_b sin(0 6.325m 2.44g {t_tone} 0 0)
rsource rf_c rf_in 50

* Break the time step every 40 ps in the tone window only. Left to grow there, the step
* stopped one mismatch sample with "timestep too small" 17 ns into the tone.
vstep step 0 pulse(0 1 {t_tone} 10p 10p 0 40p)
rstep step 0 1k

* Reference: R_REP and the large-signal factor on the trim search's copy
.include benches/rrep_measure.inc
.include benches/c_large.inc

.control
set num_threads=1
set reference_code = $trim_code

* Drop the reference copies, whose figures are taken, and join the macro and its logic
alterparam reference_copies = 0
reset

* Power up and calibrate, pausing when done rises
save v(vdd) i(vdd) v(rst_n) v(done) v(cal_sat) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rf_in) v(gate) v(xdut.xrf.src) v(xdut.xrf.gate) i(l.xdut.xrf.xls.l1) v(xdut.vbias) v(xdut.vcg)
stop when v(done) > 0.5
tran 2n 8.86u 0 10n uic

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
let sig_vbias = v(xdut.vbias)
let sig_vcg = v(xdut.vcg)
set ramp_end = 0.5u
* Bias reference just before the first strobe at 2 us, the code still 10000, so that a bias
* still settling at the reset's release reads past the row's 0.8 us
set bias_final_at = 1.95u
set power_from = 7.4u
set power_to = 8.4u
set code_at = 7.35u
set probe_from = 8.45u
set probe_to = 8.8u
set tone_from = 8.845u
set tone_to = 8.86u
set clock_period = 100n
meas tran saturated find v(cal_sat) at=7.35u
.endc

.include benches/whole_measure.inc

.control
rusage time
.endc
.end
