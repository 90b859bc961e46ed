replica_pair alone: differential gain gm*R_REP at the replica's current
vdd vdd 0 {vdd}
vtop top 0 {vdd}
itail tail 0 2m
vsp sp 0 0.82
vsn sn 0 0.82
xpair sp sn dp dn tail top 0 replica_pair

.control
* small step of 2 mV about the taps' common mode
op
let offset = v(dp) - v(dn)
set offset_value = "$&offset"
alter vsp dc = 0.821
alter vsn dc = 0.819
op
let pair_gain = ((v(dp) - v(dn)) - $offset_value) / 0.002
let drain_v = (v(dp) + v(dn)) / 2
print pair_gain
print drain_v
.endc
.end
