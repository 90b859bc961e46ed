#!/usr/bin/env bash
# Calibration logic bench and reset test
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# Compile the testbench around the calibration path's model, and the reset test
echo "logic: compiling rtl/mulra_cal.sv with model/mulra_sense.sv and tb/mulra_cal_tb.sv"
iverilog -g2012 -o "$work/mulra_cal_tb.vvp" rtl/mulra_cal.sv model/mulra_sense.sv tb/mulra_cal_tb.sv
echo "logic: compiling rtl/mulra_cal.sv with tb/mulra_cal_reset_tb.sv"
iverilog -g2012 -o "$work/mulra_cal_reset_tb.vvp" rtl/mulra_cal.sv tb/mulra_cal_reset_tb.sv

# Run both
echo "logic: running the testbench"
vvp -n "$work/mulra_cal_tb.vvp" | tee "$work/mulra_cal_tb.log"
echo "logic: running the reset test"
vvp -n "$work/mulra_cal_reset_tb.vvp" | tee "$work/mulra_cal_reset_tb.log"

# A run that stopped before its summary has no figure to give
grep -Eq '^failures = [0-9]+$' "$work/mulra_cal_tb.log" \
  || { echo "logic: the testbench printed no failure count"; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' "$work/mulra_cal_reset_tb.log" \
  || { echo "logic: the reset test printed no unknown count"; exit 1; }
