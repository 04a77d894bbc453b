#!/usr/bin/env bash
# tx_rout: the TX die's SST driver's output resistance, by DC, for the mixed-lot lane (DR15;
# benches/mixed_lots.sh, doc/mixed_lots.md). A signoff command bench of benches/mixed_lots.toml, run
# at the corners lot_rx_low / lot_rx_high (and tt): one small deck for the project's driver as it is
# (sst_drv, at the corner's resistor limit) and one for each TX-die file of benches/mixed_lots/
# (tx_*.spice: the driver with bench-side kit resistors that take it to the other limit).
# Each deck: din held by a DC source through 100 ohm (as in benches/sst_drv.sp), dout forced to two
# load points a state, R = dV / dI (current into dout): pull-down at 0.6 and 0.9 V (around the
# '0' level at the TX pad), pull-up at VDD - 0.9 and VDD - 0.6 V.
# Prints rout_pd_ohm_<name> and rout_pu_ohm_<name> (name: sst_drv, or the file's name without tx_ and
# .spice); exits non-zero when a run fails or a figure is missing or not a number.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?tx_rout: SIGNOFF_DIR is not set (run through signoff)}
header=${SIGNOFF_HEADER:?tx_rout: SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?tx_rout: SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:?tx_rout: SIGNOFF_CORNER is not set}
files=$(ls "$root"/benches/mixed_lots/tx_*.spice 2>/dev/null) || true
[ -n "$files" ] || { echo "tx_rout: no benches/mixed_lots/tx_*.spice" >&2; exit 2; }
cd "$dir"

# one deck: NAME, the subcircuit under test, and the file that defines it (or none)
run() {
  local name=$1 sub=$2 inc=$3
  mkdir -p "$name"
  cat > "$name/deck.sp" <<DECK
* tx_rout: output resistance of $sub ($name) at $corner (written by benches/mixed_lots/tx_rout.sh)
.include $header
.include $netlist
$( [ -n "$inc" ] && echo ".include $inc" )
Vdd vdd 0 {vdd}
Vdin dins 0 0
Rdin dins din 100
Xd din dout vdd 0 $sub
Vout dout 0 0.6
.csparam vddv={vdd}
.control
alter vdin dc = 0
dc vout 0.6 0.9 0.3
let r_pd = 0.3 / (i(vout)[0] - i(vout)[1])
print r_pd
alter vdin dc = \$&vddv
let v_a = vddv - 0.9
let v_b = vddv - 0.6
dc vout \$&v_a \$&v_b 0.3
let r_pu = 0.3 / (i(vout)[0] - i(vout)[1])
print r_pu
.endc
.end
DECK
  ( cd "$name" && ngspice -b deck.sp > ngspice.log 2>&1 ) || { echo "tx_rout: ngspice failed on $name; see $dir/$name/ngspice.log" >&2; exit 1; }
  if grep -qiE '^(error|.*singular matrix)' "$name/ngspice.log"; then
    echo "tx_rout: ngspice reported an error on $name; see $dir/$name/ngspice.log" >&2; exit 1
  fi
  local k v
  for k in pd pu; do
    v=$(awk -v k="r_$k" '$1 == k && $2 == "=" { v = $3 } END { print v }' "$name/ngspice.log")
    awk -v v="$v" 'BEGIN { exit !(v ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ && v > 1 && v < 1000) }' ||
      { echo "tx_rout: $name printed no usable r_$k ('$v'); see $dir/$name/ngspice.log" >&2; exit 1; }
    echo "rout_${k}_ohm_$name = $v"
  done
}

run sst_drv sst_drv ""
for f in $files; do
  n=$(basename "$f" .spice); n=${n#tx_}
  [[ $n =~ ^[a-z0-9_]+$ ]] || { echo "tx_rout: $f: name '$n' is not a plain name" >&2; exit 2; }
  run "$n" tx_drv "$f"
done
