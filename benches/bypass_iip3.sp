Mulra bypass path: two-tone IIP3
.include benches/rf_path.inc

vdd vdd 0 {vdd}
.include benches/trim_search.inc

* bypass: the core's cascode gate on vss, the bypass switch on
vrf_core_on rf_core_on_src 0 0
rrf_core_on rf_core_on_src rf_core_on 1k
vrf_byp_on rf_byp_on_src 0 {vdd}
rrf_byp_on rf_byp_on_src rf_byp_on 1k

* two tones of -10 dBm through 50 ohm
.param tone_dbm=-10
.param tone_amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
vtone1 tone1 0 dc 0 sin(0 {tone_amplitude} 2.44G)
vtone2 tone2 tone1 dc 0 sin(0 {tone_amplitude} 2.46G)
rsource tone2 rf_in 50
btone_level tone_level 0 v={tone_dbm}

* Tight tolerance for the third-order products: 1e-5 reads them within 1 dB of 1e-6 here.
* KLU takes about a fifth off the transient and gives the same figure to four digits.
.options klu method=gear reltol=1e-5

.control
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
