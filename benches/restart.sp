Mulra restart: power-down during the first bit of the calibration

.include benches/whole_start.inc

* pd high for 0.3 us from 1.7 us, in the first bit's six cycles of settling before its strobe
.param t_pd=1.7u t_pd_width=0.3u
vpd pd_src 0 pwl(0 0 {t_pd} 0 {t_pd+1n} {vdd} {t_pd+t_pd_width} {vdd} {t_pd+t_pd_width+1n} 0)

* RF port at rest
rsource rf_in 0 50

.csparam half_supply = {vdd/2}

.control
set num_threads=1
set reference_code = $trim_code

* Drop the reference copies and join the macro and its logic
alterparam reference_copies = 0
reset

* Power up, calibrate through the power-down, and stop once done has passed mid-supply at
* every corner; a run whose done never rises ends 62 cycles after pd falls and prints no figure
save v(pd) v(done) v(cmp_clk) v(cmp) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcmp.tail_a) v(xdut.xcmp.tail_b)
stop when v(done) > 0.8
tran 2n 8.2u 0 10n uic

* Cycles from pd's fall to done
meas tran pd_fall when v(pd)=half_supply fall=1
meas tran done_rise when v(done)=half_supply rise=1
let restart_done_cycles = (done_rise - pd_fall)/100n
echo "restart_done_cycles = $&restart_done_cycles"

* Held code against the trim search
let last = length(time) - 1
let restart_code = 16*(v(code4)[last] gt half_supply) + 8*(v(code3)[last] gt half_supply)
+ + 4*(v(code2)[last] gt half_supply) + 2*(v(code1)[last] gt half_supply) + (v(code0)[last] gt half_supply)
let restart_code_error_lsb = abs(restart_code - $reference_code)
echo "restart_code = $&restart_code"
echo "reference_code = $reference_code"
if done_rise gt 0
  echo "restart_code_error_lsb = $&restart_code_error_lsb"
end

* The run's earliest strobe, which comes after pd's fall when the power-down cut the first
* bit before its strobe, and the tails 10 ns before the first strobe after pd with its decision
meas tran earliest_strobe when v(cmp_clk)=half_supply rise=1
meas tran first_strobe when v(cmp_clk)=half_supply rise=1 from=$&pd_fall
let tails_at = first_strobe - 10n
meas tran tail_a_strobe find v(xdut.xcmp.tail_a) at=$&tails_at
meas tran tail_b_strobe find v(xdut.xcmp.tail_b) at=$&tails_at
let decision_at = first_strobe + 100n
meas tran first_decision find v(cmp) at=$&decision_at
rusage time
.endc
.end
