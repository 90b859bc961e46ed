#!/usr/bin/env bash
# Reference deck's analysis time
set -euo pipefail
cd "$(dirname "$0")/.."
folder=build/reference
mkdir -p "$folder"

# Run the ring with the kit's own ngspice set-up, one thread
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
cp tests/cases/reference_ring.sp "$folder/ring.sp"
echo "reference deck: ring oscillator of 11 sg13_lv inverters, 100 ns at tt"
( cd "$folder" && PDK=ihp-sg13g2 ngspice -b ring.sp >run.log 2>&1 ) || { tail -20 "$folder/run.log"; exit 1; }

# A run without its period or its time is a failed run
period=$(sed -n 's/^period *= *\([^ ]*\).*/\1/p' "$folder/run.log")
seconds=$(sed -n 's/^Total analysis time (seconds) = *\([^ ]*\).*/\1/p' "$folder/run.log")
if [ -z "$period" ] || [ -z "$seconds" ]; then
  tail -20 "$folder/run.log"
  echo "reference deck: no period or no analysis time in $folder/run.log"
  exit 1
fi
echo "reference deck: period $period s, $seconds s of analysis time"
