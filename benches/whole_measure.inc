* Whole-circuit figures

* The bench sets the vectors sig_* and the variables below before this block runs:
* power_from, power_to, code_at, probe_from, probe_to, tone_from, tone_to, clock_period,
* reference_code, reference_rrep, c_large, ramp_end, bias_final_at.
.control

* Supply and logic threshold
meas tran vsupply avg sig_vdd from=$power_from to=$power_to
let vhalf = vsupply/2

* Cycles from reset to done
meas tran t_reset when sig_rst=$&vhalf rise=1
meas tran t_done when sig_done=$&vhalf rise=1
let done_cycles = (t_done - t_reset)/$clock_period
echo "done_cycles = $&done_cycles"

* Held code and saturation flag
meas tran bit4 find sig_code4 at=$code_at
meas tran bit3 find sig_code3 at=$code_at
meas tran bit2 find sig_code2 at=$code_at
meas tran bit1 find sig_code1 at=$code_at
meas tran bit0 find sig_code0 at=$code_at
let code = 16*(bit4 gt vhalf) + 8*(bit3 gt vhalf) + 4*(bit2 gt vhalf) + 2*(bit1 gt vhalf) + (bit0 gt vhalf)
let code_error_lsb = abs(code - $reference_code)
echo "code = $&code"
echo "code_error_lsb = $&code_error_lsb"

* Supply power after done, positive
meas tran supply_current avg sig_idd from=$power_from to=$power_to
let power_mw = -supply_current*vsupply*1e3
echo "power_mw = $&power_mw"

* Greatest 100 ns mean of the supply power between reset release and done, in 20 ns steps
let sig_power = -sig_idd*sig_vdd*1e3
let window_from = t_reset
let calibration_power_mw = 0
while window_from + 100n le t_done
  let window_to = window_from + 100n
  meas tran window_power avg sig_power from=$&window_from to=$&window_to
  let calibration_power_mw = max(calibration_power_mw, window_power)
  let window_from = window_from + 20n
end
echo "calibration_power_mw = $&calibration_power_mw"

* Core gm from the probe: least-squares slope of drain current against vgs
meas tran vgs_mean avg sig_vgs from=$probe_from to=$probe_to
meas tran ids_mean avg sig_ids from=$probe_from to=$probe_to
let cross_term = (sig_vgs - vgs_mean)*(sig_ids - ids_mean)
let square_term = (sig_vgs - vgs_mean)*(sig_vgs - vgs_mean)
meas tran cross_mean avg cross_term from=$probe_from to=$probe_to
meas tran square_mean avg square_term from=$probe_from to=$probe_to
let gm1 = cross_mean/square_mean
let gm1_ms = gm1*1e3
let gm_error_pct = 100*($c_large*gm1*$reference_rrep/4 - 1)
echo "gm1_ms = $&gm1_ms"
echo "gm_error_pct = $&gm_error_pct"

* Tone gain, input pin to mixer gate
meas tran pin_pp pp sig_pin from=$tone_from to=$tone_to
meas tran gate_pp pp sig_gate from=$tone_from to=$tone_to
let rf_gain_db = 20*log10(gate_pp/pin_pp)
echo "rf_gain_db = $&rf_gain_db"

* Bias start-up: from the ramp's end until vbias and vcg stay within 1% of their
* values at bias_final_at, a time before the first strobe while the code is still 10000
meas tran vbias_final find sig_vbias at=$bias_final_at
meas tran vcg_final find sig_vcg at=$bias_final_at
let vbias_error = abs(sig_vbias - vbias_final)/vbias_final
let vcg_error = abs(sig_vcg - vcg_final)/vcg_final
meas tran vbias_settled when vbias_error=0.01 cross=last from=0 to=$bias_final_at
meas tran vcg_settled when vcg_error=0.01 cross=last from=0 to=$bias_final_at
let bias_startup_us = max(0, 1e6*(max(vbias_settled, vcg_settled) - $ramp_end))
echo "bias_startup_us = $&bias_startup_us"
.endc
