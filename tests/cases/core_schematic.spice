* core netlist as xschem writes it, three input instances
.subckt lna_core gate src cas_gate out vss
*.PININFO gate:B src:B cas_gate:B out:B vss:B
XM1_0 cascode gate src vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 rfmode=1
XM1_1 cascode gate src vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 rfmode=1
XM1_2 cascode gate src vss sg13_lv_nmos
+ w=8u l=0.13u ng=4 m=1 rfmode=1
XM2a out cas_gate cascode vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1 rfmode=1
XCe gate src cap_cmim w=19.03u l=19.03u m=1
.ends
