* LNA core with its inductors and mixer load

.include spice/inductor_q10.spice
.include spice/mixer_input.spice

.param lg_value=8.1n ls_value=0.63n ld_value=3n

XLg rf_in in inductor_q10 lval={lg_value}
Xcore in src rf_out vbias vdd 0 lna_core
XLs src 0 inductor_q10 lval={ls_value}
XLd vdd rf_out inductor_q10 lval={ld_value}
vmixer_bias vb 0 0.55
Xmixer rf_out mix_gate vb vdd 0 mixer_input

* Ls as a voltage, so that a bench can turn the drop across its series
* resistance into I1
bls_value ls_henry 0 v={ls_value}
