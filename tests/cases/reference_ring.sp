Reference ring oscillator of kit devices

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

* Inverter of minimum length
.subckt inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cload out vss 20f
.ends inverter

* Ring of 11 stages, each loaded by 20 fF
vdd vdd 0 1.2
x1 n1 n2 vdd 0 inverter
x2 n2 n3 vdd 0 inverter
x3 n3 n4 vdd 0 inverter
x4 n4 n5 vdd 0 inverter
x5 n5 n6 vdd 0 inverter
x6 n6 n7 vdd 0 inverter
x7 n7 n8 vdd 0 inverter
x8 n8 n9 vdd 0 inverter
x9 n9 n10 vdd 0 inverter
x10 n10 n11 vdd 0 inverter
x11 n11 n1 vdd 0 inverter
.ic v(n1)=0

.control
set num_threads=1
tran 5p 100n uic
meas tran period trig v(n1) val=0.6 rise=5 targ v(n1) val=0.6 rise=6
rusage time
.endc
.end
