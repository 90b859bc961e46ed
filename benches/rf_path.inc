* RF path with its mixer load

.include spice/inductor_q10.spice
.include spice/mixer_input.spice
.include spice/mulra.spice

xrf rf_in rf_out vbias vcg rf_core_on rf_byp_on vdd 0 mulra_rf
vmixer_bias vb 0 0.55
xmixer rf_out mix_gate vb vdd 0 mixer_input
