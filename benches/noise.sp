Mulra noise figure at 2.44 GHz
.include benches/lna_fixture.inc

vdd vdd 0 {vdd}
.include benches/trim_search.inc

vsource source_emf 0 dc 0 ac 1
rsource source_emf rf_in 50

* Report the circuit temperature as a voltage, so that the source's own
* noise is removed at the corner's temperature.
btemperature temperature 0 v=temper

.control
op
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
echo "source temperature $kelvin K"

* noise at the band centre
noise v(mix_gate) vsource lin 1 2.44G 2.44G
.endc

.include benches/noise_measure.inc

.control
rusage time
.endc
.end
