Noise figure measure on a resistive divider with a known answer
* The 50 ohm source drives a 50 ohm load at 27 C. Referred to 290 K the
* noise factor is 1 + (T/290)(Rs/Rload) = 2.035 (3.086 dB).
vsource source_emf 0 dc 0 ac 1
rsource source_emf rf_in 50
rload rf_in 0 50

.control
set kelvin = 300.15
noise v(rf_in) vsource lin 1 2.44G 2.44G
.endc

.include ../../benches/noise_measure.inc
.end
