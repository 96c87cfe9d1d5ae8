#!/usr/bin/env bash
# run a plain check deck at one corner or crossing: benches/run_deck.sh DECK CORNER
set -euo pipefail
deck=$1
corner=${2:-tt}
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
case $corner in
  tt|slow|fast) ;;
  slow_cold|fast_hot|fast_passives_high|slow_passives_low) ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
name=$(basename "$deck" .sp)
root=$(cd "$(dirname "$0")/.." && pwd)
test -s "$root/build/kitcells/sky130_fd_sc_hd.spice" || { echo "kit cell extraction missing (make cells)" >&2; exit 1; }
dir=$root/build/checks/$name-$corner
mkdir -p "$dir"
PYTHONPATH=$root/benches python3 -c 'import sys; from pllbench.ngspice import write_header; write_header(sys.argv[1], sys.argv[2])' "$corner" "$dir/header.spice"
PYTHONPATH=$root/benches python3 -c 'import sys; from pllbench.ring_top import write_params; write_params(sys.argv[1], sys.argv[2])' "$corner" "$dir/ring_top.spice"
cp "$root/$deck" "$dir/"
cd "$dir"

# the kit's start-up settings where sign-off has not given them, because without ngbehavior=hsa
# ngspice does not read the kit's W and nf as the kit intends
if [ -z "${SPICE_USERINIT_DIR:-}" ]; then
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > .spiceinit
  export SPICE_USERINIT_DIR=$dir
fi
ngspice -b "$(basename "$deck")" > run.log 2>&1 || { tail -20 run.log; exit 1; }
if grep -q -i -E '^\s*error|could not find a valid modelname|timestep too small' run.log; then
  grep -i -E 'error|modelname|timestep' run.log | head; exit 1
fi
grep -E '^[a-z_0-9]+ *= ' run.log || true
echo "log: $dir/run.log"
