* RF path with its mixer load

.include spice/inductor_q10.spice
.include spice/mixer_input.spice
.include spice/mulra.spice

xrf rf_in rf_out vbias vcg rf_done vdd 0 mulra_rf

* calibration over: the cascode gate sits on vcg
vrf_done rf_done 0 {vdd}
vmixer_bias vb 0 0.55
xmixer rf_out mix_gate vb vdd 0 mixer_input
