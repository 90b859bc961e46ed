Replica common-mode loop: loop gain by double injection at M_CM's gate, codes 0, 16 and 31

* Supply, reference, code and enables
.param loop_code=16 inject_v=1 inject_i=0
vdd vdd 0 {vdd}
vref_src vref_src 0 1.0
rref_src vref_src vref 100
vcode4 code4 0 {vdd*floor(loop_code/16)}
vcode3 code3 0 {vdd*(floor(loop_code/8)-2*floor(loop_code/16))}
vcode2 code2 0 {vdd*(floor(loop_code/4)-2*floor(loop_code/8))}
vcode1 code1 0 {vdd*(floor(loop_code/2)-2*floor(loop_code/4))}
vcode0 code0 0 {vdd*(loop_code-2*floor(loop_code/2))}
vrep_en rep_en 0 {vdd}
vdone done 0 0
vbias_on bias_on 0 {vdd}
vclock cmp_clk 0 0

* Bias, the replica as in gm_replica with its loop broken, and the comparator's input load
xbias vref code4 code3 code2 code1 code0 done bias_on vbias vcg itail itail_cmp vdd 0 bias_trim
xpair sp sn dp dn tail top 0 replica_pair
xrep vref itail rep_en dp dn sp sn tail top cm_out cm_gate vdd 0 replica_bias
xcmp cmp_clk itail_cmp dp dn sp sn cmp vdd 0 strongarm
cw_tail tail 0 30f
cw_top top 0 30f
cw_dp dp 0 30f
cw_dn dn 0 30f
cw_sp sp 0 20f
cw_sn sn 0 20f
ccmp cmp 0 5f

* Voltage injection in series from the amplifier's output to the gate, current injection into the gate
vinject cm_gate cm_out dc 0 ac {inject_v}
iinject 0 cm_gate dc 0 ac {inject_i}

.control
set num_threads=1
set pm_least = 1e3
set offset_worst = 0
set gain_least = 1e3
set loop_measured = 0
.endc

.control
alterparam loop_code = 0
set loop_code = 0
.endc
.include benches/cm_loop_run.inc
.include benches/cm_loop_measure.inc

.control
alterparam loop_code = 16
set loop_code = 16
.endc
.include benches/cm_loop_run.inc
.include benches/cm_loop_measure.inc

.control
alterparam loop_code = 31
set loop_code = 31
.endc
.include benches/cm_loop_run.inc
.include benches/cm_loop_measure.inc

.control
* A code whose margin was not found leaves every figure unprinted, so the rows fail
if $loop_measured eq 3
  echo "phase_margin_deg = $pm_least"
  echo "loop_gain_db = $gain_least"
  echo "drain_offset_mv = $offset_worst"
else
  echo "error: the phase margin was found at $loop_measured of 3 codes"
end
rusage time
.endc
.end
