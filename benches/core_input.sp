lna_core alone: input admittance at 2.44 GHz
vdd vdd 0 {vdd}
* gate biased near 4.5 mA, out and cas_gate on the supply, core_n low so M_HOLD is off
vout out 0 {vdd}
vgate gate 0 dc 0.6574 ac 1
xcore gate 0 vdd out 0 0 lna_core
.control
ac lin 1 2.44g 2.44g
let y = -i(vgate)
let cin_ff = imag(y) / (2 * pi * 2.44e9) * 1e15
let z = 1 / y
let rin_ohm = real(z)
print cin_ff
print rin_ohm
.endc
.end
