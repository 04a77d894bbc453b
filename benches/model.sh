#!/usr/bin/env bash
# The `model` bench (a signoff command bench): characterises the lane's blocks on the schematic at
# the corner signoff gives, writes the model's parameter file params.txt in the run folder, checks
# the model's responses against one transistor front-end transient, then trains on the model
# (build/model/gwafir_model train --params params.txt --codes-out codes.txt).
# Prints the measured figures and the model's as `name = value` lines; exits non-zero when a
# simulation, a measurement, the front-end check or the model fails.
# Environment (from signoff): SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_VDD. Run by hand: make bench B=model CORNER=tt (signoff sim signoff/gwafir.toml model).
# The `lane` bench can run the same steps: `bash benches/model.sh` in its own run folder leaves
# params.txt and codes.txt there (and its figures on stdout).
#
# Decks (benches/char/, one a measurement; this script writes only the run's lines around them):
#   dly.sp    delay line table dly_ps (ld 0..15), and ld_ref = the code nearest one UI
#   steps.sp  the six step responses, three runs (a: cursor, b: post, c: FEXT taps)
#   dc.sp     DC levels: y0/y1 for cursor and post, yoff, pad levels, vref for vr = 0..15
#   gains.sp  the four multipliers' 31-code tables, in place on the summer
#   ladder.sp the threshold ladder's table, t = 0..31
#   clk.sp    the clock path's delay table clk_ps (cd 0..31) and ckb_ps
#   aperture.sp  the slicer's aperture, by bisection on the timing of a small input step
#   prbs.sp   one front-end transient of a short PRBS7 pattern, for the model's check
# At most two ngspice runs at a time; each is one thread.
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?model: SIGNOFF_DIR is not set (run through signoff)}
corner=${SIGNOFF_CORNER:?model: SIGNOFF_CORNER is not set}
header=${SIGNOFF_HEADER:?model: SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?model: SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?model: SIGNOFF_VDD is not set}
tools=$root/build/tools
for t in step_resp fe_fit prbs_pwl; do
  [ -x "$tools/$t" ] || { echo "model: $tools/$t is not built; run make first" >&2; exit 2; }
done
[ -s "$header" ] || { echo "model: kit header $header is missing or empty" >&2; exit 2; }
[ -s "$netlist" ] || { echo "model: cell netlist $netlist is missing or empty" >&2; exit 2; }
for f in dly steps dc vref front_end; do
  ext=sp; [ "$f" = front_end ] && ext=spice
  [ -s "$root/benches/char/$f.$ext" ] || { echo "model: benches/char/$f.$ext is missing" >&2; exit 2; }
done

# --- fixed settings of the model's parameter file (interface: the model's parameter file)
ui_ps=500
dt_ps=5
n_resp=2000          # 10 ns of every response

cd "$dir"
mkdir -p char
t_start=$(date +%s)

# deck NAME BODY [front_end] [channel] -- LINES...: writes char/NAME/deck.sp, the kit header and
# cells, optionally the channel and the front end, the run's lines, then the body.
deck() {
  local name=$1 body=$2; shift 2
  local fe=0 ch=0
  while [ $# -gt 0 ] && [ "$1" != -- ]; do
    case $1 in front_end) fe=1; ch=1 ;; channel) ch=1 ;; *) echo "model: deck option $1?" >&2; exit 2 ;; esac
    shift
  done
  [ "${1:-}" = -- ] && shift
  mkdir -p "char/$name"
  {
    echo "* gwafir model characterisation: $name at $corner (benches/char/$body.sp)"
    echo ".include $header"
    echo ".include $netlist"
    [ $ch = 1 ] && echo ".include $root/channel/ch_25mm.spice"
    local l
    for l in "$@"; do echo "$l"; done
    [ $fe = 1 ] && echo ".include $root/benches/char/front_end.spice"
    echo ".include $root/benches/char/$body.sp"
    echo ".end"
  } > "char/$name/deck.sp"
}

# sim NAME: runs char/NAME/deck.sp in its folder; CPU seconds to char/NAME/cpu; fails on any
# ngspice error (a failed run is never read)
sim() {
  local name=$1
  ( cd "char/$name"
    if ! /usr/bin/time -f %U -o cpu ngspice -b deck.sp > ngspice.log 2>&1; then
      echo "model: ngspice failed on $name at $corner; see $dir/char/$name/ngspice.log" >&2
      tail -5 ngspice.log >&2; exit 1
    fi
    if grep -qiE '^(error|.*timestep too small|.*singular matrix)' ngspice.log; then
      echo "model: ngspice reported an error on $name at $corner; see $dir/char/$name/ngspice.log" >&2
      grep -iE '^(error|.*timestep too small|.*singular matrix)' ngspice.log | head -3 >&2; exit 1
    fi )
}

# a pool of two: start NAME in the background once fewer than two runs are going
declare -a pids=() names=()
spawn() {
  while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n || true; done
  sim "$1" & pids+=($!); names+=("$1")
}
# collect: waits for every spawned run; fails if any failed
collect() {
  local i bad=0
  for i in "${!pids[@]}"; do
    wait "${pids[$i]}" || { echo "model: run ${names[$i]} failed" >&2; bad=1; }
  done
  pids=(); names=()
  [ $bad = 0 ] || exit 1
}
cpu() { cat "char/$1/cpu"; }
# calc EXPR: a number from awk (bc takes no exponents)
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

# code lines for the front end: codes NAME=VALUE ... (the rest at their defaults)
codes() {
  local c=0 p=0 fl=0 fr=0 ld=${ld_ref:-8} t=16 vr=8 es=0 kv
  for kv in "$@"; do eval "${kv%%=*}=${kv#*=}"; done
  echo ".param c_code=$c p_code=$p fl_code=$fl fr_code=$fr ld_code=$ld t_code=$t vr_code=$vr es_code=$es"
}

# ---------------------------------------------------------------- 1. the delay line (ld_ref)
deck dly dly
spawn dly
collect
[ -s char/dly/dly.txt ] || { echo "model: the delay-line run wrote no table" >&2; exit 1; }
if grep -q '^dly_failed' char/dly/ngspice.log; then
  echo "model: the delay line's table is incomplete at $corner:" >&2
  grep '^dly: ' char/dly/ngspice.log >&2; exit 1
fi
dly_ps=$(awk '!/^#/ {printf "%s%.2f", (n++ ? " " : ""), $2} END {if (n != 16) exit 1}' char/dly/dly.txt) \
  || { echo "model: char/dly/dly.txt does not hold 16 codes" >&2; exit 1; }
# ld_ref: the code whose delay is nearest one UI; the post tap's response is taken there
ld_ref=$(awk -v ui="$ui_ps" '!/^#/ {d = $2 - ui; if (d < 0) d = -d; if (n++ == 0 || d < best) {best = d; k = $1}} END {print k}' char/dly/dly.txt)

# ---------------------------------------------------------------- 2. the step responses
deck steps_a steps front_end -- "$(codes c=15)" ".param tsv=0.5n tsl=11n tsr=21.5n tstop=32n"
deck steps_b steps front_end -- "$(codes p=15)" ".param tsv=0.5n tsl=40n tsr=40n tstop=10.6n"
deck steps_c steps front_end -- "$(codes fl=15 fr=15)" ".param tsv=40n tsl=0.5n tsr=11n tstop=21.1n"
deck dc dc front_end -- "$(codes)"
deck vref vref
spawn steps_a
spawn steps_b
spawn steps_c
spawn dc
spawn vref
collect

# step_resp NAME RUN TS: the response of the source stepping at TS (its ramp starts there; its
# 50% crossing, TS + 33.5 ps, is t = 0); the level before is the mean over the 300 ps before TS
resp() {
  local ts=$3
  "$tools/step_resp" --wave "char/$2/steps.txt" --col ysum --t50 "$(calc "$ts + 33.5e-12")" \
    --base0 "$(calc "$ts - 300e-12")" --base1 "$ts" --dt "${dt_ps}e-12" --n "$n_resp" --name "$1"
}
{
  resp s_c steps_a 0.5e-9
  resp s_p steps_b 0.5e-9
  resp s_xl steps_a 11e-9
  resp s_xr steps_a 21.5e-9
  resp s_fl steps_c 0.5e-9
  resp s_fr steps_c 11e-9
} > responses.txt || { echo "model: a step response could not be read" >&2; exit 1; }

echo "ld_ref = $ld_ref"
echo "dly_ps = $dly_ps"
grep '^#' responses.txt
grep -E '^(y[01]_[cp]_mv|yoff_mv|pad_(lo|hi)_mv) = ' char/dc/ngspice.log
grep -E '^vref_mv_vr[0-9]+ = ' char/vref/ngspice.log
for r in dly steps_a steps_b steps_c dc vref; do echo "char_cpu_s_$r = $(cpu $r)"; done
