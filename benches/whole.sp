Mulra whole circuit: start-up, calibration, power, gm probe and 2.44 GHz tone

.include spice/inductor_q10.spice
.include spice/mixer_input.spice
.include spice/mulra.spice
.include spice/mulra_cal_cosim.spice

* Timeline (us): supply ramp 0 to 0.2, reset released at 1.0, done by 7.0 at the latest (60 cycles),
* power window 7.1 to 8.1, 10 MHz gm probe 8.1 to 8.5, tone 8.52 to 8.56
.param t_rst=1.0u t_pwr0=7.1u t_pwr1=8.1u t_probe0=8.1u t_probe1=8.5u t_tone=8.52u t_end=8.56u

* Supply, reference, clock and reset
vdd vdd 0 pwl(0 0 0.2u {vdd})
vref_src vref_src 0 pwl(0 0 0.2u 1.0)
rref_src vref_src vref 100
vclk clk_src 0 pulse(0 {vdd} 0.3u 1n 1n 49n 100n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vdd})
rrst rst_src rst_n 1k

* RF source: gm probe (cancelled after four periods) and the -40 dBm tone
vprobe_on rf_a 0 sin(0 2m 10meg {t_probe0} 0 0)
vprobe_off rf_b rf_a sin(0 -2m 10meg {t_probe1} 0 0)
vtone rf_c rf_b sin(0 6.325m 2.44g {t_tone} 0 0)
rsource rf_c rf_in 50

* Force a fine time step in the tone window only
vstep step 0 pwl(0 0 20p 1 40p 0) td={t_tone} r=0
rstep step 0 1k

* Device under test, its logic and its load
xdut rf_in rf_out vref code4 code3 code2 code1 code0 cmp_clk rep_en cmp vdd 0 mulra
xlogic clk rst_n cmp code4 code3 code2 code1 code0 cmp_clk rep_en done cal_sat vdd 0 mulra_cal_cosim
vmixer_bias vb 0 0.55
xmixer rf_out gate vb vdd 0 mixer_input

* Reference search on a copy of bias_trim and gm_replica
REFERENCE_SEARCH_CIRCUIT

REFERENCE_SEARCH_CONTROL

.control
set num_threads=1
save v(vdd) i(vdd) v(rst_n) v(done) v(cal_sat) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rf_in) v(gate) v(xdut.src) v(GATE_NODE) i(l.xdut.xls.l1)
tran 2n 8.56u 0 2n uic

* Supply and logic threshold
meas tran vsupply avg v(vdd) from=7.1u to=8.1u
let vhalf = vsupply/2

* Cycles from reset to done
meas tran t_reset when v(rst_n)=vhalf rise=1
meas tran t_done when v(done)=vhalf rise=1
let done_cycles = (t_done - t_reset)/100n
echo "done_cycles = $&done_cycles"

* Held code
meas tran c4 find v(code4) at=7.05u
meas tran c3 find v(code3) at=7.05u
meas tran c2 find v(code2) at=7.05u
meas tran c1 find v(code1) at=7.05u
meas tran c0 find v(code0) at=7.05u
meas tran sat find v(cal_sat) at=7.05u
let code = 16*(c4 gt vhalf) + 8*(c3 gt vhalf) + 4*(c2 gt vhalf) + 2*(c1 gt vhalf) + (c0 gt vhalf)
let code_error_lsb = abs(code - reference_code)
echo "code = $&code"
echo "code_error_lsb = $&code_error_lsb"

* Supply power after done
meas tran idd avg i(vdd) from=7.1u to=8.1u
let power_mw = -idd*vsupply*1e3
echo "power_mw = $&power_mw"

* Core gm from the 10 MHz probe: least-squares slope of the Ls current against vgs
let vgs = v(GATE_NODE) - v(xdut.src)
let ids = i(l.xdut.xls.l1)
meas tran vgs_mean avg vgs from=8.15u to=8.5u
meas tran ids_mean avg ids from=8.15u to=8.5u
let cross_term = (vgs - vgs_mean)*(ids - ids_mean)
let square_term = (vgs - vgs_mean)*(vgs - vgs_mean)
meas tran cross_avg avg cross_term from=8.15u to=8.5u
meas tran square_avg avg square_term from=8.15u to=8.5u
let gm1 = cross_avg/square_avg
let gm_error_pct = 100*(c_large*gm1*reference_rrep/4 - 1)
let gm1_ms = gm1*1e3
echo "gm1_ms = $&gm1_ms"
echo "gm_error_pct = $&gm_error_pct"

* Tone gain, input pin to mixer gate
meas tran pin_pp pp v(rf_in) from=8.545u to=8.56u
meas tran gate_pp pp v(gate) from=8.545u to=8.56u
let rf_gain_db = 20*log10(gate_pp/pin_pp)
echo "rf_gain_db = $&rf_gain_db"
.endc
.end
