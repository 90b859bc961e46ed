Whole-circuit figures against signals with known answers

* Reset at 1 us and done at 5.3 us with a 100 ns clock: 43 cycles.
* Code bits 1,0,1,1,0 (MSB first): code 22. Supply 1.2 V and 5 mA drawn: 6 mW.
* Probe: 2 mV at 10 MHz across a 25 ohm conductance: gm 40 mS.
* Tone: pin 3 mV peak, gate 30 mV peak: 20 dB.
* Bias: vbias within 1% of 0.7 V from 2.465 us, vcg within 1% of 1.1 V from 2.178 us,
* and the ramp ends at 2 us: 0.465 us.
vdd vdd 0 1.2
iload vdd 0 5m
vrst rst 0 pwl(0 0 1u 0 1.001u 1.2)
vdone done 0 pwl(0 0 5.3u 0 5.301u 1.2)
vc4 c4 0 1.2
vc3 c3 0 0
vc2 c2 0 1.2
vc1 c1 0 1.2
vc0 c0 0 0
vprobe vgs 0 sin(0.6 2m 10meg 7u)
rprobe vgs 0 25
vpin pin 0 sin(0 3m 2.44g 8u)
vgate gate 0 sin(0.55 30m 2.44g 8u 0 180)
vbias vbias 0 pwl(0 0 2u 0.6 2.5u 0.7)
vcg vcg 0 pwl(0 0 2u 1.0 2.2u 1.1)

.control
tran 2n 8.2u 0 20p
let sig_vdd = v(vdd)
let sig_idd = i(vdd)
let sig_rst = v(rst)
let sig_done = v(done)
let sig_code4 = v(c4)
let sig_code3 = v(c3)
let sig_code2 = v(c2)
let sig_code1 = v(c1)
let sig_code0 = v(c0)
let sig_vgs = v(vgs)
let sig_ids = -i(vprobe) - 0.6/25
let sig_pin = v(pin)
let sig_gate = v(gate)
let sig_vbias = v(vbias)
let sig_vcg = v(vcg)
set power_from = 6u
set power_to = 7u
set code_at = 6.5u
set probe_from = 7.05u
set probe_to = 7.45u
set tone_from = 8.1u
set tone_to = 8.2u
set clock_period = 100n
set ramp_end = 2u
set bias_final_at = 2.79u
set reference_code = 21
set reference_rrep = 100
set c_large = 0.95
.endc
.include ../../benches/whole_measure.inc
.end
