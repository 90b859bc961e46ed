* RF path in the amplifying mode

.include benches/rf_path.inc

* calibration over: the cascode gate on vcg, the bypass path off
vrf_core_on rf_core_on_src 0 {vdd}
rrf_core_on rf_core_on_src rf_core_on 1k
vrf_byp_on rf_byp_on_src 0 0
rrf_byp_on rf_byp_on_src rf_byp_on 1k
