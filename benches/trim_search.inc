* Trim search on bias_trim and gm_replica

* own supply, reference, code, enable and done drives
.param ts_code=16 ts_rep=1
.include spice/gm_replica.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The copies leave the circuit where a bench sets reference_copies to 0 before its
* last load, because their figures are all taken from operating points before it.
.param reference_copies=1 ts_comparator=0 ts_clock=0
.if (reference_copies == 1)
vts_vdd ts_vdd 0 {vdd}
vts_vref ts_vref_src 0 1.0
rts_vref ts_vref_src ts_vref 100
vts_code4 ts_code4_src 0 {vdd*floor(ts_code/16)}
vts_code3 ts_code3_src 0 {vdd*(floor(ts_code/8)-2*floor(ts_code/16))}
vts_code2 ts_code2_src 0 {vdd*(floor(ts_code/4)-2*floor(ts_code/8))}
vts_code1 ts_code1_src 0 {vdd*(floor(ts_code/2)-2*floor(ts_code/4))}
vts_code0 ts_code0_src 0 {vdd*(ts_code-2*floor(ts_code/2))}
vts_rep ts_rep_src 0 {vdd*ts_rep}
vts_done ts_done_src 0 {vdd*(1-ts_rep)}
rts_code4 ts_code4_src ts_code4 1k
rts_code3 ts_code3_src ts_code3 1k
rts_code2 ts_code2_src ts_code2 1k
rts_code1 ts_code1_src ts_code1 1k
rts_code0 ts_code0_src ts_code0 1k
rts_rep ts_rep_src ts_rep_en 1k
rts_done ts_done_src ts_done 1k
vts_bias_on ts_bias_on_src 0 {vdd}
rts_bias_on ts_bias_on_src ts_bias_on 1k

* bias and replica
xbias ts_vref ts_code4 ts_code3 ts_code2 ts_code1 ts_code0 ts_done ts_bias_on vbias vcg ts_itail ts_itail_cmp ts_vdd 0
+ bias_trim
xrep ts_vref ts_itail ts_rep_en ts_dp ts_dn ts_sp ts_sn ts_vdd 0 gm_replica

* The comparator joins only where a bench sets ts_comparator; elsewhere a diode takes its tail current
.if (ts_comparator == 1)
xcmp ts_cmp_clk ts_itail_cmp ts_dp ts_dn ts_sp ts_sn ts_cmp ts_vdd 0 strongarm
cts_cmp ts_cmp 0 5f

* comparator clock through the logic's output driver, held low unless a bench sets ts_clock
vts_clock ts_clock_src 0 pulse(0 {vdd*ts_clock} 5n 100p 100p 100n 1u)
xts_clock_buffer ts_cmp_clk ts_clock_src ts_vdd 0 sg13g2_buf_2
.else
xts_tail_load ts_itail_cmp ts_itail_cmp 0 0 sg13_lv_nmos w=12u l=4u ng=2
.endif
.endif

.control
* Search MSB first, clearing a bit when the replica gain is above one. The trials alter
* the copy's drive sources in place, because a reset reloads the whole deck and costs more
* than the operating point it precedes. The first trial, code 16 with the replica on, is
* the deck as loaded.
echo trim search
set ts_found = 0
set ts_weight = 16
repeat 5
  let ts_trial = $ts_found + $ts_weight
  set ts_trial = $&ts_trial
  if ts_trial ne 16
    let ts_high = v(ts_vdd)
    let ts_level = ts_high*floor(ts_trial/16)
    alter vts_code4 = $&ts_level
    let ts_level = ts_high*(floor(ts_trial/8) - 2*floor(ts_trial/16))
    alter vts_code3 = $&ts_level
    let ts_level = ts_high*(floor(ts_trial/4) - 2*floor(ts_trial/8))
    alter vts_code2 = $&ts_level
    let ts_level = ts_high*(floor(ts_trial/2) - 2*floor(ts_trial/4))
    alter vts_code1 = $&ts_level
    let ts_level = ts_high*(ts_trial - 2*floor(ts_trial/2))
    alter vts_code0 = $&ts_level
  end
  op
  let ts_out = v(ts_dp) - v(ts_dn)
  let ts_in = v(ts_sp) - v(ts_sn)
  if ts_out le ts_in
    set ts_found = $ts_trial
  end
  echo trial $ts_trial out $&ts_out in $&ts_in
  let ts_next = $ts_weight / 2
  set ts_weight = $&ts_next
end

* Hold the code with the replica off
let ts_high = v(ts_vdd)
let ts_level = ts_high*floor($ts_found/16)
alter vts_code4 = $&ts_level
let ts_level = ts_high*(floor($ts_found/8) - 2*floor($ts_found/16))
alter vts_code3 = $&ts_level
let ts_level = ts_high*(floor($ts_found/4) - 2*floor($ts_found/8))
alter vts_code2 = $&ts_level
let ts_level = ts_high*(floor($ts_found/2) - 2*floor($ts_found/4))
alter vts_code1 = $&ts_level
let ts_level = ts_high*($ts_found - 2*floor($ts_found/2))
alter vts_code0 = $&ts_level
alter vts_rep = 0
alter vts_done = $&ts_high
op
set trim_code = $ts_found
echo trim_code = $trim_code

* Keep the parameters in step with the sources for any later reset
alterparam ts_code = $ts_found
alterparam ts_rep = 0
.endc
