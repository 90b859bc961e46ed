StrongARM comparator on the real replica: trip point, kickback and resolution

vdd vdd 0 {vdd}
.include benches/trim_search.inc
.param ts_comparator=1

* Differential current into the replica drains moves dp - dn by about 2*I*R_REP
.param trip_current=0
itrip ts_dn ts_dp {trip_current}

.csparam half_supply = {vdd/2}

.control
save v(ts_cmp) v(ts_cmp_clk) v(ts_dp) v(ts_dn) v(ts_sp) v(ts_sn) v(xcmp.outp) v(xcmp.outn)

* Hold the found code with the replica on, and clock the comparator once
alterparam ts_code = $trim_code
alterparam ts_rep = 1
alterparam ts_clock = 1
* The sweep takes dp - dn from about 0 to twice the step, so a trip point anywhere in
* between is measured rather than failing the bracket check
set sweep_low = -500u
set sweep_high = 500u

* Check that the sweep brackets the trip point
alterparam trip_current = $sweep_low
reset
tran 20p 120n 0 50p
let tap_diff = v(ts_sp) - v(ts_sn)
let drain_diff = v(ts_dp) - v(ts_dn)
meas tran out_low find v(ts_cmp) at=115n
meas tran delta find tap_diff at=4n
meas tran drain_low find drain_diff at=4n
set delta = "$&delta"
set drain_low = "$&drain_low"
set bracket = 1
if out_low gt half_supply
  set bracket = 0
end
alterparam trip_current = $sweep_high
reset
tran 20p 120n 0 50p
let drain_diff = v(ts_dp) - v(ts_dn)
meas tran out_high find v(ts_cmp) at=115n
meas tran drain_high find drain_diff at=4n
set drain_high = "$&drain_high"
if out_high lt half_supply
  set bracket = 0
end
let slope = ($drain_high - $drain_low)/($sweep_high - $sweep_low)
set slope = "$&slope"

* Bisect the drain difference at which out flips
if $bracket eq 0
  echo "error: the drain sweep does not bracket the trip point"
  quit 1
end
repeat 14
  let trial = ($sweep_low + $sweep_high)/2
  set trial = "$&trial"
  alterparam trip_current = $trial
  reset
  tran 20p 120n 0 50p
  let drain_diff = v(ts_dp) - v(ts_dn)
  meas tran out_trial find v(ts_cmp) at=115n
  meas tran drain_trial find drain_diff at=4n
  if out_trial gt half_supply
    set sweep_high = $trial
    set drain_high = "$&drain_trial"
  else
    set sweep_low = $trial
    set drain_low = "$&drain_trial"
  end
end
.endc

.include benches/comparator_measure.inc

* Decide 0.1 mV either side of the trip point; a side that has not decided
* within 300 ns leaves resolve_ns and kickback_mv unprinted, so their rows fail
.control
set resolve_worst = 0
set kick_worst = 0
set unresolved = 0
set side = 1
.endc
.include benches/comparator_decide.inc
.include benches/comparator_kick_measure.inc
.control
set side = -1
.endc
.include benches/comparator_decide.inc
.include benches/comparator_kick_measure.inc

.control
echo "unresolved_sides = $unresolved"
if $unresolved eq 0
  echo "resolve_ns = $resolve_worst"
  echo "kickback_mv = $kick_worst"
end
rusage time
.endc
.end
