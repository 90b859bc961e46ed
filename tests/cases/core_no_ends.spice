* core netlist cut short
.subckt lna_core gate src cas_gate out vss
XM1_0 cascode gate src vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 rfmode=1
