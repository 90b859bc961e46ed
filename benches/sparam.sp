Mulra S-parameters and Rollett stability factor
.include benches/lna_fixture.inc

vdd vdd 0 {vdd}
.include benches/trim_search.inc

* 50 ohm ports, port 2 on the mixer gate at its own bias
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 mix_gate 0 dc 0.55 ac 0 portnum 2 z0 50

* Report the circuit temperature as a voltage, to re-refer the noise figures to 290 K
btemperature temperature 0 v=temper

.include benches/sparam_measure.inc

.control
rusage time
.endc
.end
