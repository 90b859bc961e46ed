Common-mode loop measure on a known loop gain
* T(s) = 100/((1 + s/p1)(1 + s/p2)) with p1 = 1 MHz and p2 = 100 MHz. The
* two injection ratios are made from T and an arbitrary current ratio Ti by
* Tv = (T (Ti + 2) + 1)/(Ti - T), which Middlebrook's formula must undo.

vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
ac dec 50 1k 10g
let s = j(2*pi*real(frequency))
let loop_true = 100/((1 + s/(2*pi*1e6))*(1 + s/(2*pi*1e8)))
let loop_ti = 3*loop_true + 5 + j(2)
let loop_tv = (loop_true*(loop_ti + 2) + 1)/(loop_ti - loop_true)
set loop_code = 16
set loop_offset_mv = 7.5
set pm_least = 1000
set gain_least = 1000
set offset_worst = 0
set loop_measured = 0
.endc

.include ../../benches/cm_loop_measure.inc

.control
echo "phase_margin_deg = $pm_least"
echo "loop_gain_least_db = $gain_least"
echo "drain_offset_worst_mv = $offset_worst"
echo "codes_measured = $loop_measured"
.endc
.end
