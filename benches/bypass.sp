Mulra bypass path: gain, input match, stability and noise figure
.include benches/rf_path.inc

vdd vdd 0 {vdd}
.include benches/trim_search.inc

* bypass: the core's cascode gate on vss, the bypass switch on
vrf_core_on rf_core_on_src 0 0
rrf_core_on rf_core_on_src rf_core_on 1k
vrf_byp_on rf_byp_on_src 0 {vdd}
rrf_byp_on rf_byp_on_src rf_byp_on 1k

* Source network by stage: 1 a port on the input with the mixer model as the only load,
* 2 ports on the input and the mixer gate, 3 a 50 ohm source. The passive path works both
* ways, so a 50 ohm port on the mixer gate detunes the tank and only stage 2 has one. The
* sp analysis wants two ports, so stage 1 ends its second on a lone 50 ohm.
.param stage=1
.if (stage == 1)
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 termination 0 dc 0 ac 0 portnum 2 z0 50
rtermination termination 0 50
.elseif (stage == 2)
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 mix_gate 0 dc 0.55 ac 0 portnum 2 z0 50
.else
vsource source 0 dc 0 ac 1
rsource source rf_in 50
btemperature temperature 0 v=temper
.endif

.control
* worst input match in band, one port
op
sp lin 17 2.40G 2.48G
let bypass_s11_db = db(s_1_1)
let bypass_s11_max_db = vecmax(bypass_s11_db)
print bypass_s11_max_db

* least Rollett K, 0.1 to 10 GHz, two ports
alterparam stage = 2
reset
op
sp dec 40 0.1G 10G
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let bypass_k_min = vecmin(k)
print bypass_k_min

* gain and noise at the band centre through the 50 ohm source
alterparam stage = 3
reset
op
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
ac lin 1 2.44G 2.44G
let bypass_gain_db = db(v(mix_gate) / v(rf_in))
print bypass_gain_db
noise v(mix_gate) vsource lin 1 2.44G 2.44G
.endc

.include benches/noise_measure.inc

.control
let bypass_nf_db = nf_db
print bypass_nf_db
rusage time
.endc
.end
