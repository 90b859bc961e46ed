Mulra two-tone IIP3 at 2.44 GHz
.include benches/lna_fixture.inc

vdd vdd 0 {vdd}
.include benches/trim_search.inc

* Two tones of -25 dBm available power each, through the 50 ohm source
.param tone_dbm=-25
.param tone_amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
vtone1 tone1 0 dc 0 sin(0 {tone_amplitude} 2.440G)
vtone2 tone2 tone1 dc 0 sin(0 {tone_amplitude} 2.445G)
rsource tone2 rf_in 50
btone_level tone_level 0 v={tone_dbm}

* Tight Newton tolerance, because at 1e-4 the products read 3 to 4 times too high. The
* step is held at the record's 12.5 ps grid (trapezoidal, truncation-error control off
* through trtol), because a step that follows the waveform adds products of its own and
* took four times as many points.
.options method=trap reltol=1e-6 trtol=1000

.control
* The record starts after 10 ns of settling and spans exactly one 5 MHz
* beat, so that every tone and product falls on a whole number of cycles.
tran 12.5p 210n 10n 12.5p
let level = v(tone_level)[0]
set tone_dbm = "$&level"
linearize v(mix_gate)
let samples = length(time) - 1
let record = v(mix_gate)[0, samples - 1]
let t = time[0, samples - 1]

let f1 = 2.440e9
let f2 = 2.445e9
.endc

.include benches/iip3_measure.inc

.control
rusage time
.endc
.end
