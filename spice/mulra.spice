* Mulra analog top

* Inductor values come from the core's match at 2.44 GHz; the three inductors
* sit outside every leaf cell because they are lumped Q = 10 models.
.subckt mulra rf_in rf_out vref code4 code3 code2 code1 code0 cmp_clk rep_en cmp vdd vss
+ lg=LG_NH ls=LS_NH ld=LD_NH

* Input match and degeneration
xlg rf_in gate_in inductor_q10 lval={lg}
xls src vss inductor_q10 lval={ls}

* Core and tank
xcore gate_in src rf_out vbias vdd vss lna_core
xld vdd rf_out inductor_q10 lval={ld}

* Bias and trim
xbias vref code4 code3 code2 code1 code0 vbias itail itail_cmp vdd vss bias_trim

* Calibration front end
xrep vref itail rep_en dp dn sp sn vdd vss gm_replica
xcmp cmp_clk itail_cmp dp dn sp sn cmp vdd vss strongarm
.ends mulra
