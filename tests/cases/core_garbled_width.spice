* input instance width that is not a number
.subckt lna_core gate src cas_gate out vss
XM1_0 cascode gate src vss sg13_lv_nmos w=eightu l=0.13u ng=4 m=1 rfmode=1
XCe gate src cap_cmim w=19.03u l=19.03u m=1
.ends
