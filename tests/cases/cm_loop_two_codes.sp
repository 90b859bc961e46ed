Common-mode loop measure over two codes, worst kept
* The first code's loop has its second pole at 100 MHz (52.6 degrees), the
* second code's at 30 MHz with 34 dB (43.6 degrees). The block must keep the
* least margin and gain and the greatest offset whatever their order.
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
ac dec 50 1k 10g
let s = j(2*pi*real(frequency))
let loop_true = 100/((1 + s/(2*pi*1e6))*(1 + s/(2*pi*1e8)))
let loop_ti = 3*loop_true + 5 + j(2)
let loop_tv = (loop_true*(loop_ti + 2) + 1)/(loop_ti - loop_true)
set loop_code = 0
set loop_offset_mv = 12
set pm_least = 1000
set gain_least = 1000
set offset_worst = 0
set loop_measured = 0
.endc

.include ../../benches/cm_loop_measure.inc

.control
let loop_true = 50/((1 + s/(2*pi*1e6))*(1 + s/(2*pi*3e7)))
let loop_ti = 3*loop_true + 5 + j(2)
let loop_tv = (loop_true*(loop_ti + 2) + 1)/(loop_ti - loop_true)
set loop_code = 31
set loop_offset_mv = 4
.endc

.include ../../benches/cm_loop_measure.inc

.control
echo "phase_margin_deg = $pm_least"
echo "loop_gain_least_db = $gain_least"
echo "drain_offset_worst_mv = $offset_worst"
echo "codes_measured = $loop_measured"
.endc
.end
