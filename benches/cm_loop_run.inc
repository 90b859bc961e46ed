* One code of the loop-gain bench: drains against taps, then the two injections

.control
* drains against the taps' midpoint, loop closed
alterparam inject_v = 1
alterparam inject_i = 0
reset
op
let offset_mv = 1e3*abs((v(dp) + v(dn))/2 - (v(sp) + v(sn))/2)
set loop_offset_mv = $&offset_mv

* voltage injection
ac dec 20 1k 10g
let tv = -v(cm_out)/v(cm_gate)
set voltage_plot = $curplot

* current injection
alterparam inject_v = 0
alterparam inject_i = 1
reset
ac dec 20 1k 10g
let ti = i(vinject)/(1 - i(vinject))
let loop_tv = {$voltage_plot}.tv
let loop_ti = ti
.endc
