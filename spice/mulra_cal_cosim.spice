* Mulra calibration logic in co-simulation

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Icarus runs once in an ngspice process: a second load of the same instance finds
* its simulation spent. A bench that solves the circuit more than once before its
* transient sets cal_logic = 0 until its last load; the outputs then sit at 0.
* That includes bias_on, so bias_trim sees a power-down until the last load: such
* a bench must not read a bias point from a load with cal_logic = 0.
.param cal_logic = 1

.subckt mulra_cal_cosim clk rst_n cmp bypass pd code4 code3 code2 code1 code0 cmp_clk rep_en done cal_sat
+ core_on byp_on bias_on vdd vss

* input pins
xin_clk clk_buf clk vdd vss sg13g2_buf_1
xin_rst rst_n_buf rst_n vdd vss sg13g2_buf_1
xin_cmp cmp_buf cmp vdd vss sg13g2_buf_1
xin_bypass bypass_buf bypass vdd vss sg13g2_buf_1
xin_pd pd_buf pd vdd vss sg13g2_buf_1

.if (cal_logic == 1)

* analog to digital, threshold at mid supply
ain [clk_buf rst_n_buf cmp_buf bypass_buf pd_buf] [d_clk d_rst_n d_cmp d_bypass d_pd] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic, compiled by Icarus
acal [d_clk d_rst_n d_cmp d_bypass d_pd]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp_clk d_rep_en d_done d_cal_sat d_core_on d_byp_on d_bias_on]
+ calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mulra_cal_cosim.vvp"] delay=10p

* digital to analog, 100 ps edges
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp_clk d_rep_en d_done d_cal_sat d_core_on d_byp_on d_bias_on]
+ [a_code4 a_code3 a_code2 a_code1 a_code0 a_cmp_clk a_rep_en a_done a_cal_sat a_core_on a_byp_on a_bias_on]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f)

.else

* logic left out: every output held low
rheld_code4 a_code4 vss 1k
rheld_code3 a_code3 vss 1k
rheld_code2 a_code2 vss 1k
rheld_code1 a_code1 vss 1k
rheld_code0 a_code0 vss 1k
rheld_cmp_clk a_cmp_clk vss 1k
rheld_rep_en a_rep_en vss 1k
rheld_done a_done vss 1k
rheld_cal_sat a_cal_sat vss 1k
rheld_core_on a_core_on vss 1k
rheld_byp_on a_byp_on vss 1k
rheld_bias_on a_bias_on vss 1k

.endif

* output drivers
xout_code4 code4 a_code4 vdd vss sg13g2_buf_2
xout_code3 code3 a_code3 vdd vss sg13g2_buf_2
xout_code2 code2 a_code2 vdd vss sg13g2_buf_2
xout_code1 code1 a_code1 vdd vss sg13g2_buf_2
xout_code0 code0 a_code0 vdd vss sg13g2_buf_2
xout_cmp_clk cmp_clk a_cmp_clk vdd vss sg13g2_buf_2
xout_rep_en rep_en a_rep_en vdd vss sg13g2_buf_2
xout_done done a_done vdd vss sg13g2_buf_2
xout_cal_sat cal_sat a_cal_sat vdd vss sg13g2_buf_2
xout_core_on core_on a_core_on vdd vss sg13g2_buf_2
xout_byp_on byp_on a_byp_on vdd vss sg13g2_buf_2
xout_bias_on bias_on a_bias_on vdd vss sg13g2_buf_2

.ends mulra_cal_cosim
