* One decision 0.1 mV from the trip point, on the side given by the variable side

.control
let overdrive = ($sweep_low + $sweep_high)/2 + $side*0.1m/$slope
alterparam trip_current = $&overdrive
reset
tran 20p 300n 0 20p
let sig_tap_diff = v(ts_sp) - v(ts_sn)
let sig_drain_diff = v(ts_dp) - v(ts_dn)
let sig_latch_diff = v(xcmp.outp) - v(xcmp.outn)
let sig_clock = v(ts_cmp_clk)
set settled_at = 4n
.endc
