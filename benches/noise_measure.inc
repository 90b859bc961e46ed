* Noise figure against a 290 K source

* The bench sets kelvin (the run's temperature) and runs .noise with the
* 50 ohm source as input before this block. The source's own noise at the
* run's temperature is taken out and the rest is referred to 290 K.
.control
let boltzmann = 1.380649e-23
let source_noise = 4 * boltzmann * $kelvin * 50
let excess = inoise_spectrum^2 - source_noise
let nf_db = 10 * log10(1 + excess / (4 * boltzmann * 290 * 50))
print nf_db
.endc
