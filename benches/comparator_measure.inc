* Comparator trip point

* The bench sets the variables delta (the tap difference, V) and drain_low and drain_high,
* the drain differences that last left out low and high.
.control
let trip = ($drain_low + $drain_high)/2
let trip_error_pct = 100*(trip - $delta)/$delta
let delta_mv = 1e3*$delta
let trip_mv = 1e3*trip
echo "delta_mv = $&delta_mv"
echo "trip_mv = $&trip_mv"
echo "trip_error_pct = $&trip_error_pct"
.endc
