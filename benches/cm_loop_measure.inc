* Common-mode loop figures

* The bench leaves the complex vectors loop_tv and loop_ti (voltage and current injection
* ratios) in the current plot, over frequency, and sets loop_code and loop_offset_mv.
* This block updates pm_least, gain_least and offset_worst.
.control

* Middlebrook's loop gain from the two injections
let loop_gain = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let dc_gain_db = db(loop_gain[0])

* Phase margin at the unity crossing
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_phase find loop_phase at=unity_hz
let margin = 180 + unity_phase
echo "phase_margin_code$loop_code = $&margin"
let measured_next = $loop_measured + (margin gt -1e9)
set loop_measured = $&measured_next
echo "loop_gain_db_code$loop_code = $&dc_gain_db"
echo "drain_offset_mv_code$loop_code = $loop_offset_mv"

* Worst over the codes
let pm_next = min(margin, $pm_least)
set pm_least = $&pm_next
let gain_next = min(dc_gain_db, $gain_least)
set gain_least = $&gain_next
let offset_next = max($loop_offset_mv, $offset_worst)
set offset_worst = $&offset_next
.endc
