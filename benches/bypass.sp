Mulra bypass path: gain, input match, stability, noise figure and IIP3
.include benches/rf_path.inc

vdd vdd 0 {vdd}
.include benches/trim_search.inc

* bypass: the core's cascode gate on vss, the bypass switch on
vrf_core_on rf_core_on_src 0 0
rrf_core_on rf_core_on_src rf_core_on 1k
vrf_byp_on rf_byp_on_src 0 {vdd}
rrf_byp_on rf_byp_on_src rf_byp_on 1k

* Source network by stage: 1 a port on the input with the mixer model as the only load,
* 2 ports on the input and the mixer gate, 3 two tones through 50 ohm. The passive path
* works both ways, so a 50 ohm port on the mixer gate detunes the tank and only stage 2 has
* one. The sp analysis wants two ports, so stage 1 ends its second on a lone 50 ohm.
* Tight tolerance for the third-order products: 1e-5 reads them within 1 dB of 1e-6 here.
.options method=gear reltol=1e-5
.param stage=1 tone_dbm=-10
.if (stage == 1)
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 termination 0 dc 0 ac 0 portnum 2 z0 50
rtermination termination 0 50
.elseif (stage == 2)
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 mix_gate 0 dc 0.55 ac 0 portnum 2 z0 50
.else
.param tone_amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
vtone1 tone1 0 dc 0 ac 1 sin(0 {tone_amplitude} 2.44G)
vtone2 tone2 tone1 dc 0 sin(0 {tone_amplitude} 2.46G)
rsource tone2 rf_in 50
btone_level tone_level 0 v={tone_dbm}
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
noise v(mix_gate) vtone1 lin 1 2.44G 2.44G
.endc

.include benches/noise_measure.inc

.control
let bypass_nf_db = nf_db
print bypass_nf_db

* Drop the trim search's copies for the transient: in bypass the RF path takes nothing from
* vbias and vcg, whose switches are open, and the copies would triple the devices solved.
alterparam reference_copies = 0
reset

* Two tones 20 MHz apart: after 30 ns of settling the record spans one 50 ns beat, so that
* every tone and product falls on a whole number of cycles.
tran 12.5p 80n 30n 12.5p
let level = v(tone_level)[0]
set tone_dbm = "$&level"
linearize v(mix_gate)
let samples = length(time) - 1
let record = v(mix_gate)[0, samples - 1]
let t = time[0, samples - 1]
let f1 = 2.44e9
let f2 = 2.46e9
.endc

.include benches/iip3_measure.inc

.control
let bypass_iip3_dbm = iip3_dbm
print bypass_iip3_dbm
rusage time
.endc
.end
