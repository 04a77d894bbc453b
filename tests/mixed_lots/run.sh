#!/usr/bin/env bash
# Tests of the mixed-lot lane's own measurement, benches/mixed_lots/tx_rout.sh (a driver's output
# resistance by DC), on stand-in drivers with known answers (no kit: the header is empty and the
# netlist is the stand-in below, behavioural, for this test only):
#   known    pull-down 40 ohm, pull-up 60 ohm (a swapped state or a factor of 2 shows), and a TX-die
#            file adding 10 ohm in series: 50 / 70 ohm
#   swapped  the same with the states' values the other way round: 60 / 40 (the reading follows din)
#   no_files no tx_*.spice beside the bench: must fail
#   garbled  a netlist ngspice cannot read: must fail
#   no_env   SIGNOFF_DIR unset: must fail
# Prints "ok NAME" / "FAIL NAME: why" a case and ends with "N passed, M failed"; exit 1 on a failure.
set -u
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
WORK=${MIXED_LOTS_TEST_DIR:-$ROOT/build/mixed_lots_tests}
rm -rf "$WORK" && mkdir -p "$WORK" || { echo "cannot make $WORK" >&2; exit 2; }
command -v ngspice > /dev/null || { echo "FAIL tools: ngspice not found"; echo "0 passed, 1 failed"; exit 1; }
pass=0; failed=0
ok() { echo "ok $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1: $2"; failed=$((failed + 1)); }

# a project root of its own: the bench script and a TX-die file
mkroot() {  # mkroot DIR [with_files]
  mkdir -p "$1/benches/mixed_lots" "$1/run"
  cp "$ROOT/benches/mixed_lots/tx_rout.sh" "$1/benches/mixed_lots/"
  : > "$1/header.spice"
  if [ "${2:-}" = with_files ]; then
    cat > "$1/benches/mixed_lots/tx_plus10.spice" <<'SP'
* test stand-in: the driver with 10 ohm in series (a plain resistor: no kit in this test)
.subckt tx_drv din dout vdd vss
Xd din x vdd vss sst_drv
Rt x dout 10
.ends tx_drv
SP
  fi
}
# a stand-in sst_drv: current into dout set by din's state (pull-down RPD to vss, pull-up RPU to vdd)
standin() {  # standin FILE RPD RPU
  cat > "$1" <<SP
* test stand-in for sst_drv (behavioural, this test only): pull-down $2 ohm, pull-up $3 ohm
.subckt sst_drv din dout vdd vss
Bd dout vss I = v(din, vss) < 0.9 ? v(dout, vss) / $2 : (v(dout, vss) - v(vdd, vss)) / $3
Rin din vss 1meg
.ends sst_drv
SP
}
runit() {  # runit DIR: the bench as signoff starts it; prints its output
  ( cd "$1" && SIGNOFF_DIR="$1/run" SIGNOFF_HEADER="$1/header.spice" SIGNOFF_NETLIST="$1/cells.spice" \
      SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 bash benches/mixed_lots/tx_rout.sh 2>&1 )
}
val() { awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' <<< "$2"; }
near() { awk -v a="$1" -v b="$2" 'BEGIN { exit !(a != "" && a - b < 0.05 && b - a < 0.05) }'; }
# ngspice reads {vdd} from a .param: the stand-in's header gives it
hdr() { echo ".param vdd = 1.8" > "$1/header.spice"; }

# known
d=$WORK/known; mkroot "$d" with_files; hdr "$d"; standin "$d/cells.spice" 40 60
o=$(runit "$d"); rc=$?
if [ $rc = 0 ] && near "$(val rout_pd_ohm_sst_drv "$o")" 40 && near "$(val rout_pu_ohm_sst_drv "$o")" 60 &&
   near "$(val rout_pd_ohm_plus10 "$o")" 50 && near "$(val rout_pu_ohm_plus10 "$o")" 70; then ok known
else bad known "exit $rc, $(echo $o | cut -c1-300)"; fi
# swapped
d=$WORK/swapped; mkroot "$d" with_files; hdr "$d"; standin "$d/cells.spice" 60 40
o=$(runit "$d"); rc=$?
if [ $rc = 0 ] && near "$(val rout_pd_ohm_sst_drv "$o")" 60 && near "$(val rout_pu_ohm_sst_drv "$o")" 40; then ok swapped
else bad swapped "exit $rc, $(echo $o | cut -c1-300)"; fi
# no_files
d=$WORK/no_files; mkroot "$d"; hdr "$d"; standin "$d/cells.spice" 40 60
o=$(runit "$d"); rc=$?
if [ $rc != 0 ] && ! grep -q '^rout_' <<< "$o"; then ok no_files; else bad no_files "exit $rc: $(echo $o | cut -c1-200)"; fi
# garbled
d=$WORK/garbled; mkroot "$d" with_files; hdr "$d"; echo ".subckt sst_drv din dout vdd" > "$d/cells.spice"
o=$(runit "$d"); rc=$?
if [ $rc != 0 ]; then ok garbled; else bad garbled "exit 0: $(echo $o | cut -c1-200)"; fi
# no_env
d=$WORK/no_env; mkroot "$d" with_files
o=$( cd "$d" && env -u SIGNOFF_DIR bash benches/mixed_lots/tx_rout.sh 2>&1 ); rc=$?
if [ $rc != 0 ]; then ok no_env; else bad no_env "exit 0"; fi

echo "$pass passed, $failed failed"
[ $failed = 0 ]
