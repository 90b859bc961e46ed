lna_core alone: gm of M1 under its cascode at the core current
vdd vdd 0 {vdd}
vout out 0 {vdd}
vgate gate 0 0.6
* core_n low, so M_HOLD is off
xcore gate 0 vdd out 0 0 lna_core

.control
* sweep the gate with out and cas_gate on the supply
dc vgate 0.3 0.9 2m
let id = -i(vout)
let gm = deriv(id)
meas dc vgs_at_i1 find v(gate) when id=4.5m
meas dc gm_at_i1 find gm when id=4.5m
let vgs_v = vgs_at_i1
let gm_ms = gm_at_i1 * 1000
print vgs_v
print gm_ms
.endc
.end
