#!/usr/bin/env bash
# Mismatch breakdown of the calibrated gm error by block
set -euo pipefail
cd "$(dirname "$0")/.."

declare -A blocks=(
  [core]="lna_core lna_passives"
  [bias]="bias_trim"
  [replica]="replica_pair replica_bias"
  [comparator]="strongarm"
)
cells="lna_core lna_passives bias_trim replica_pair replica_bias strongarm"
root=build/mismatch

for block in core bias replica comparator; do
  echo "mismatch on $block alone"
  copy=$root/$block
  rm -rf "$copy" && mkdir -p "$copy"

  # Copy the project and its build, without earlier breakdowns
  tar --exclude=./build/mismatch --exclude=./build/signoff --exclude=./.git -cf - . | tar -xf - -C "$copy"

  # Use replica_pair's schematic, because its extraction is signoff's own and takes no mm_ok
  python3 - "$copy/signoff/mulra.toml" <<'PY'
import sys
path = sys.argv[1]
text = open(path).read()
drawn = '[[cell]]\nname = "replica_pair"\nlayout = "build/gds/replica_pair.gds"\n'
if drawn not in text:
    sys.exit("replica_pair's layout key not found in " + path)
open(path, "w").write(text.replace(drawn, ""))
PY

  # Switch mismatch off on every kit device outside the block
  for cell in $cells; do
    case " ${blocks[$block]} " in *" $cell "*) continue ;; esac
    for netlist in "$copy/build/netlist/$cell.spice" "$copy/build/extracted_own/$cell.spice"; do
      [ -f "$netlist" ] || continue
      sed -i -E '/^X.* (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)( |$)/ s/$/ mm_ok=0/' "$netlist"
      grep -q "mm_ok=0" "$netlist" || { echo "no kit device found in $netlist"; exit 1; }
    done
  done

  # Run the 30 samples of the whole bench at tt
  ( cd "$copy" && signoff sim signoff/mulra.toml whole --corner tt ) > "$root/$block.log" 2>&1 \
    || { tail -20 "$root/$block.log"; echo "whole bench failed with mismatch on $block"; exit 1; }
  grep -E "gm_error" "$root/$block.log" | tail -3
done
