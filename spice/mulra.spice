* Mulra analog top

* RF path: Lg, Ls and Ld are lumped Q = 10 models outside the drawn core, so
* they live here. Lg and Ls come from the sizing script's match at 2.44 GHz
* with Ce = 0.546 pF. Lg is retuned on the extracted core, with the off bypass switch
* loading the pad, for resonance at 2.44 GHz.
.subckt mulra_rf rf_in rf_out vbias vcg core_on byp_on vdd vss
xlg rf_in gate_in inductor_q10 lval=5.36n
xpassives gate_in gate rf_out cas_gate vbias vcg core_on byp_on core_n vdd vss lna_passives
xcore gate src cas_gate rf_out core_n vss lna_core
xls src vss inductor_q10 lval=0.978n
xld vdd rf_out inductor_q10 lval=4.55n

* estimated wire loads between the drawn core and the rest
cw_gate gate vss 10f
cw_src src vss 10f
cw_out rf_out vss 20f
cw_cas_gate cas_gate vss 10f
cw_core_n core_n vss 10f
.ends mulra_rf

* Whole macro: RF path, bias and trim, replica and comparator
.subckt mulra rf_in rf_out vref code4 code3 code2 code1 code0 cmp_clk rep_en done bias_on core_on byp_on cmp vdd vss
xrf rf_in rf_out vbias vcg core_on byp_on vdd vss mulra_rf
xbias vref code4 code3 code2 code1 code0 done bias_on vbias vcg itail itail_cmp vdd vss bias_trim
xrep vref itail rep_en dp dn sp sn vdd vss gm_replica
xcmp cmp_clk itail_cmp dp dn sp sn cmp vdd vss strongarm
.ends mulra
