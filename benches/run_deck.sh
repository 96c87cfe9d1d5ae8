#!/usr/bin/env bash
# run a plain check deck at one corner: benches/run_deck.sh DECK CORNER
set -euo pipefail
deck=$1
corner=${2:-tt}
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
combined=$PDK_ROOT/sky130A/libs.tech/combined
case $corner in
  tt)   fet=tt; rc=nom;  rescap=res_typical__cap_typical; vdd=1.8;  temp=27 ;;
  slow) fet=ss; rc=high; rescap=res_high__cap_high;       vdd=1.71; temp=125 ;;
  fast) fet=ff; rc=low;  rescap=res_low__cap_low;         vdd=1.89; temp=-40 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
name=$(basename "$deck" .sp)
root=$(cd "$(dirname "$0")/.." && pwd)
dir=$root/build/checks/$name-$corner
mkdir -p "$dir"
{
  echo "* $corner"
  echo ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  echo ".include $combined/continuous/parameters_fet_$fet.spice"
  echo ".include $combined/continuous/parameters_res_$rc.spice"
  echo ".include $combined/continuous/parameters_cap_$rc.spice"
  for part in global fet bjt diodes resistors capacitors; do
    echo ".include $combined/continuous/models_$part.spice"
  done
  echo ".include $combined/corners/$fet.spice"
  echo ".include $combined/corners/$fet/specialized_cells.spice"
  echo ".include $combined/rescap/$rescap.spice"
  echo ".include $combined/rescap/${rescap}__lin.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
} > "$dir/header.spice"
cp "$root/$deck" "$dir/"
cd "$dir"
ngspice -b "$(basename "$deck")" > run.log 2>&1 || { tail -20 run.log; exit 1; }
if grep -q -i -E '^\s*error|could not find a valid modelname|timestep too small' run.log; then
  grep -i -E 'error|modelname|timestep' run.log | head; exit 1
fi
grep -E '^[a-z_0-9]+ *= ' run.log || true
echo "log: $dir/run.log"
