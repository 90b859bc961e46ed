* R_REP of the trim copy, measured with the replica off

.param ts_inject_dp=0 ts_inject_dn=0
.if (reference_copies == 1)
its_inject_dp ts_dp 0 {ts_inject_dp}
its_inject_dn ts_dn 0 {ts_inject_dn}
.endif

.control
* Pull 100 uA from each drain in turn, through R_REP from top. The copy's bias is off, so the
* pair carries no current, and its replica enable is high, because R_CM feeds top only then.
let rrep_high = v(ts_vdd)
set rrep_high = $&rrep_high
alter vts_bias_on = 0
alter vts_rep = $rrep_high
alter its_inject_dp = 100u
op
let load_dp = (v(xrep.top) - v(ts_dp))/100u
set load_dp = $&load_dp
alter its_inject_dp = 0
alter its_inject_dn = 100u
op
let load_dn = (v(xrep.top) - v(ts_dn))/100u
let rrep_mean = ($load_dp + load_dn)/2
set reference_rrep = $&rrep_mean
echo "reference_rrep_ohm = $&rrep_mean"
alter its_inject_dn = 0

* Restore the held code's state
alter vts_bias_on = $rrep_high
alter vts_rep = 0
op
.endc
