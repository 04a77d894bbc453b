#!/usr/bin/env bash
# Runs the lane bench (benches/lane.sh) on the behavioural stand-ins of benches/standin/blocks.spice
# in place of the transistor cells: the first closure of the lane's top level, its channel and its
# measurements, before the blocks were transistors. No signoff bench uses it.
# Usage: bash benches/standin/run.sh [CLOCK_DELAY]   (the stand-in clk_dly's fixed delay, default 150p)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/standin
rm -rf "$out" && mkdir -p "$out/run"
printf '.param vdd=1.8 tdck=%s\n' "${1:-150p}" > "$out/header.spice"
printf '.include %s/benches/standin/blocks.spice\n' "$root" > "$out/cells.spice"
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$out/.spiceinit"
cd "$root"
SIGNOFF_DIR=$out/run SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_HEADER=$out/header.spice \
  SIGNOFF_NETLIST=$out/cells.spice SPICE_USERINIT_DIR=$out bash benches/lane.sh
