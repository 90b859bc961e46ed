Mulra S-parameters and Rollett stability factor
.include benches/lna_fixture.inc

vdd vdd 0 {vdd}
.include benches/trim_search.inc

* 50 ohm ports, port 2 on the mixer gate at its own bias
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 mix_gate 0 dc 0.55 ac 0 portnum 2 z0 50

.control
* worst input match in band
sp lin 17 2.40G 2.48G
let s11_db = db(s_1_1)
let s11_max_db = vecmax(s11_db)
print s11_max_db

* least Rollett K, 0.1 to 10 GHz
sp dec 40 0.1G 10G
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(abs(delta))
let s21_db = db(s_2_1)
meas sp s21_center_db find s21_db at=2.44G
print k_min delta_max
rusage time
.endc
.end
