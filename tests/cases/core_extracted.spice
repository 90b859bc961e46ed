* core netlist as the finger merge writes it, fingers in m
.subckt other a b
R1 a b 1k
.ends
.subckt lna_core gate src cas_gate out vss
XM1_0 cascode gate src vss sg13_lv_nmos ad=0.53p pd=3.53u as=0.38p ps=2.38u w=2u l=0.13u m=4 pre_layout=0 rfmode=1
XM1_1 cascode gate src vss sg13_lv_nmos ad=0.53p pd=3.53u as=0.38p ps=2.38u w=2u l=0.13u m=4 pre_layout=0 rfmode=1
XM2_0 out cas_gate cascode vss sg13_lv_nmos ad=0.39875p pd=2.52375u as=0.38p ps=2.38u w=2u l=0.13u m=32 pre_layout=0 rfmode=1
XCe src gate cap_cmim w=19.03u l=19.03u
Cw1 cas_gate gate 2.86484e-15
.ends
