* Lumped inductor, Q of 10 at 2.44 GHz

* The series resistance is fixed at omega*L/Q for the centre frequency, so Q
* rises with frequency above 2.44 GHz and falls below it, as for a spiral.
.subckt inductor_q10 a b lval=1n
L1 a mid {lval}
R1 mid b {2*3.14159265*2.44e9*lval/10}
.ends inductor_q10
