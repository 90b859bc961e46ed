#!/usr/bin/env bash
# Trim search and replica at the 40 corners of signoff/trim_range.toml
set -euo pipefail
cd "$(dirname "$0")/.."

config=signoff/trim_range.toml
logs=build/trim_range
mkdir -p "$logs"
corners=$(sed -n 's/^name = "\([a-z]*_[bw]cs_[a-z]*_[a-z]*\)"$/\1/p' "$config")
[ "$(echo "$corners" | wc -w)" -eq 40 ] || { echo "expected 40 corners in $config"; exit 1; }

# Run each bench over the corners in turn, the two benches side by side
for bench in ac replica; do
  (
    for corner in $corners; do
      echo "$bench $corner"
      signoff sim "$config" "$bench" --corner "$corner" --samples 0 >"$logs/$corner.$bench.log" 2>&1 \
        || echo "$bench failed at $corner"
    done
  ) &
done
wait

# Tabulate the held code and the drains' greatest offset
status=0
printf "%-20s %5s %8s %12s\n" corner code i1_ma offset_mv
for corner in $corners; do
  code=$(sed -n 's/.*trim_code=\([0-9]*\).*/\1/p' "$logs/$corner.ac.log" | head -1)
  current=$(sed -n 's/.*i1_ma=\([-0-9.e]*\).*/\1/p' "$logs/$corner.ac.log" | head -1)
  offset=$(sed -n 's/.*drain_offset_max_mv=\([-0-9.e]*\).*/\1/p' "$logs/$corner.replica.log" | head -1)
  printf "%-20s %5s %8s %12s\n" "$corner" "${code:-none}" "${current:-none}" "${offset:-none}"
  if [ -z "$code" ] || [ -z "$offset" ]; then
    status=1
  elif [ "$code" -lt 2 ] || [ "$code" -gt 29 ] || ! awk -v x="$offset" 'BEGIN { exit !(x <= 30) }'; then
    status=1
  fi
done
[ $status -eq 0 ] && echo "trim range: every corner holds a code within 2 to 29 and drains within 30 mV" \
  || echo "trim range: some corner is out of range or has no figure"
exit $status
