#!/usr/bin/env bash
# Calibration logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/mulra_cal/base
logs=$work/logs/ihp-sg13g2/mulra_cal/base
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib
export TMPDIR=/tmp

# Start from an empty work folder so that no stage is taken from an older run
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow from synthesis to the final report
echo "flow: synthesis to routing of rtl/mulra_cal.sv, log in build/flow/flow.log"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    MULRA_ROOT="$root" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow: the stock flow stopped"
  exit 1
fi
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || { echo "flow: no $file"; exit 1; }
done

# Read the detailed router's violation count
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || { echo "flow: no violation count in 5_2_route.json"; exit 1; }

# Time the routed design at each corner alone, with its own Liberty and the 5% derate of the SDC
# The kit has one set of extraction rules, so both corners read the same parasitics.
time_corner() {
  local corner=$1 lib=$2
  cat >"$work/time_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib_dir/$lib
read_sdc $root/flow/mulra_cal.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -group_path_count 3 > $work/time_$corner.rpt
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"

# Least slack over the paths from bypass and pd to the mode outputs, each pair on its own
set mode_slack 1e30
foreach {from to} {bypass core_on bypass byp_on pd core_on pd byp_on pd bias_on} {
  set paths [find_timing_paths -from [get_ports \$from] -to [get_ports \$to] -path_delay max]
  if {[llength \$paths] == 0} {
    puts "no timed path from \$from to \$to"
    exit 1
  }
  set slack [get_property [lindex \$paths 0] slack]
  puts "mode_path \$from \$to \$slack"
  if {\$slack < \$mode_slack} { set mode_slack \$slack }
}
report_checks -from [get_ports {bypass pd}] -to [get_ports {core_on byp_on bias_on}] -path_delay max \
  -group_path_count 5 -endpoint_path_count 2 -unique_paths_to_endpoint > $work/mode_$corner.rpt
puts "mode_slack \$mode_slack"
TCL
  openroad -no_init -exit "$work/time_$corner.tcl" >"$work/time_$corner.log" 2>&1 \
    || { tail -20 "$work/time_$corner.log"; echo "flow: timing at $corner stopped"; exit 1; }
}

echo "flow: timing the routed design at slow and fast"
time_corner slow sg13g2_stdcell_slow_1p08V_125C.lib
time_corner fast sg13g2_stdcell_fast_1p32V_m40C.lib

# Print the figures, refusing a slack that is missing or unconstrained
slack() {
  local value
  value=$(awk -v key="$1" '$1 == key { print $2 }' "$work/time_$2.log")
  python3 -c '
import math, sys
value = float(sys.argv[1])
if not math.isfinite(value) or abs(value) > 1e6:
    sys.exit(1)
print(f"{value:.3f}")
' "$value" || { echo "flow: no $1 at $2 in build/flow/time_$2.log" >&2; exit 1; }
}
setup_slow=$(slack setup_slack slow)
hold_slow=$(slack hold_slack slow)
setup_fast=$(slack setup_slack fast)
hold_fast=$(slack hold_slack fast)
mode_slow=$(slack mode_slack slow)
mode_fast=$(slack mode_slack fast)

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "mode_slack_slow_ns = $mode_slow"
echo "mode_slack_fast_ns = $mode_fast"
