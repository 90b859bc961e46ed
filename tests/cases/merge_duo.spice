* two-stage cell for the finger merge
.subckt duo gate src cg out vss
XA mid gate src vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
XB out cg mid vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XC out cg mid vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
