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
#   dc.sp     DC levels: y0/y1 for cursor and post, yoff, pad levels
#   vref.sp   vref for vr = 0..15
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
for t in step_resp fe_fit clk_table prbs_pwl; do
  [ -x "$tools/$t" ] || { echo "model: $tools/$t is not built; run make first" >&2; exit 2; }
done
[ -s "$header" ] || { echo "model: kit header $header is missing or empty" >&2; exit 2; }
[ -s "$netlist" ] || { echo "model: cell netlist $netlist is missing or empty" >&2; exit 2; }
for f in dly steps dc vref gains ladder clk aperture prbs front_end; do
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

# sim NAME: runs char/NAME/deck.sp in its folder: CPU seconds to char/NAME/cpu, char/NAME/ok only
# when ngspice ran without an error (a failed run is never read), char/NAME/done at the end
sim() {
  local name=$1
  rm -f "char/$name/ok" "char/$name/done"
  ( cd "char/$name"
    if ! /usr/bin/time -f %U -o cpu ngspice -b deck.sp > ngspice.log 2>&1; then
      echo "model: ngspice failed on $name at $corner; see $dir/char/$name/ngspice.log" >&2
      grep -v '^Warning' ngspice.log | tail -5 >&2; exit 1
    fi
    if grep -qiE '^(error|.*timestep too small|.*singular matrix)' ngspice.log; then
      echo "model: ngspice reported an error on $name at $corner; see $dir/char/$name/ngspice.log" >&2
      grep -iE '^(error|.*timestep too small|.*singular matrix)' ngspice.log | head -3 >&2; exit 1
    fi
    touch ok ) || true
  touch "char/$name/done"
}

# a pool of two: spawn NAME starts it in the background once fewer than two runs are going;
# finished NAME... waits for those runs and fails unless each of them ran clean
spawn() {
  while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n 2>/dev/null || true; done
  rm -f "char/$1/done"
  sim "$1" &
}
finished() {
  local n
  for n in "$@"; do
    while [ ! -e "char/$n/done" ]; do wait -n 2>/dev/null || sleep 0.5; done
    [ -e "char/$n/ok" ] || { echo "model: run $n failed at $corner" >&2; wait; exit 1; }
  done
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
deck gains gains
spawn dly
spawn gains
finished dly
[ -s char/dly/dly.txt ] || { echo "model: the delay-line run wrote no table" >&2; exit 1; }
if grep -q '^dly_failed' char/dly/ngspice.log; then
  echo "model: the delay line's table is incomplete at $corner:" >&2
  grep '^dly: ' char/dly/ngspice.log >&2; exit 1
fi
dly_ps=$(awk '!/^#/ {printf "%s%.2f", (n++ ? " " : ""), $2} END {if (n != 16) exit 1}' char/dly/dly.txt) \
  || { echo "model: char/dly/dly.txt does not hold 16 codes" >&2; exit 1; }
# ld_ref: the code whose delay is nearest one UI; the post tap's response is taken there
ld_ref=$(awk -v ui="$ui_ps" '!/^#/ {d = $2 - ui; if (d < 0) d = -d; if (n++ == 0 || d < best) {best = d; k = $1}} END {print k}' char/dly/dly.txt)

# ---------------------------------------------------------------- 2. everything else
# step runs (benches/char/steps.sp): the victim's responses are read for 10 ns; the neighbours'
# for 5 ns, then held (their tails move < 0.5 mV after 5 ns at tt, schematic)
deck steps_a steps front_end -- "$(codes c=15)" ".param tsv=0.5n tsl=11n tsr=16.5n tstop=21.6n"
deck steps_b steps front_end -- "$(codes p=15)" ".param tsv=0.5n tsl=40n tsr=40n tstop=10.6n"
deck steps_c steps front_end -- "$(codes fl=15 fr=15)" ".param tsv=40n tsl=0.5n tsr=6n tstop=11.1n"
deck dc dc front_end -- "$(codes c=15)"
deck vref vref
deck ladder ladder
deck clk clk channel
deck aperture aperture
# the front end's check: a short PRBS7 on all three sources, every tap non-zero, neighbours skewed
chk_c=14 chk_p=-4 chk_fl=6 chk_fr=-6
chk_bits=28 chk_t0=0.5e-9 chk_dl=0.625e-9 chk_dr=0.75e-9 chk_stop=14.5e-9
mkdir -p char/prbs
{
  "$tools/prbs_pwl" --name Vdata --nodes "dsrc 0" --ui "${ui_ps}e-12" --bits "$chk_bits" --phase 0 --lo 0 --hi "$vdd" --edge 67e-12 --delay "$chk_t0"
  "$tools/prbs_pwl" --name Vaggl --nodes "asl 0" --ui "${ui_ps}e-12" --bits "$chk_bits" --phase 42 --lo 0 --hi "$vdd" --edge 67e-12 --delay "$chk_dl"
  "$tools/prbs_pwl" --name Vaggr --nodes "asr 0" --ui "${ui_ps}e-12" --bits "$chk_bits" --phase 85 --lo 0 --hi "$vdd" --edge 67e-12 --delay "$chk_dr"
} > char/prbs/sources.spice || { echo "model: prbs_pwl failed" >&2; exit 1; }
deck prbs prbs front_end -- "$(codes c=$chk_c p=$chk_p fl=$chk_fl fr=$chk_fr)" ".param tstop=$chk_stop" \
  ".include $dir/char/prbs/sources.spice"
for r in steps_a steps_b steps_c clk prbs aperture dc vref ladder; do spawn "$r"; done
finished gains steps_a steps_b steps_c clk prbs aperture dc vref ladder

# ---------------------------------------------------------------- 3. reading the runs
fail() { echo "model: $*" >&2; exit 1; }
# step_resp NAME RUN TS [HOLD]: the response of the source stepping at TS (its ramp starts there;
# its 50% crossing, TS + 33.5 ps, is t = 0); the level before is the mean over the 300 ps before TS
resp() {
  local ts=$3 hold=()
  [ -n "${4:-}" ] && hold=(--hold "$4")
  "$tools/step_resp" --wave "char/$2/steps.txt" --col ysum --t50 "$(calc "$ts + 33.5e-12")" \
    --base0 "$(calc "$ts - 300e-12")" --base1 "$ts" --dt "${dt_ps}e-12" --n "$n_resp" --name "$1" "${hold[@]}"
}
{
  resp s_c steps_a 0.5e-9
  resp s_p steps_b 0.5e-9
  resp s_xl steps_a 11e-9 5e-9
  resp s_xr steps_a 16.5e-9 5e-9
  resp s_fl steps_c 0.5e-9 5e-9
  resp s_fr steps_c 6e-9 5e-9
} > responses.txt || fail "a step response could not be read"

# one figure NAME from a run's log: exactly one "NAME = number" line
fig() {
  local v
  v=$(awk -v n="$2" '$1 == n && $2 == "=" && NF == 3 {print $3; c++} END {if (c != 1) exit 1}' "char/$1/ngspice.log") \
    || fail "run $1 printed no single '$2 = ...' line"
  awk -v x="$v" 'BEGIN {exit !(x ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/)}' || fail "run $1: '$2 = $v' is not a number"
  echo "$v"
}
y0_c=$(fig dc y0_c_mv); y1_c=$(fig dc y1_c_mv); y0_p=$(fig dc y0_p_mv); y1_p=$(fig dc y1_p_mv)
yoff=$(fig dc yoff_mv); pad_lo=$(fig dc pad_lo_mv); pad_hi=$(fig dc pad_hi_mv)
vref_mv=""
for k in $(seq 0 15); do vref_mv="$vref_mv $(fig vref "vref_mv_vr$k")"; done
vref_mv=${vref_mv# }
vref_flat=$(echo "$vref_mv" | awk '{lo = hi = $1; for (i = 2; i <= NF; i++) {if ($i < lo) lo = $i; if ($i > hi) hi = $i}; print (hi - lo < 0.1) ? 1 : 0}')
grep -q '^aperture_failed' char/aperture/ngspice.log && fail "the slicer's aperture was not bracketed at $corner (char/aperture/ngspice.log)"
aperture=$(fig aperture slicer_aperture_ps)

# gains: g(code) = G(code) / G(+15), 31 values
gtab() {
  awk '{k[NR] = $1; g[NR] = $2} END {
         if (NR != 31 || k[1] != -15 || k[31] != 15 || g[31] == 0) exit 1;
         for (i = 1; i <= 31; i++) printf "%s%.5f", (i > 1 ? " " : ""), g[i] / g[31] }' "char/gains/gains_$1.txt" \
    || fail "char/gains/gains_$1.txt is not a 31-code table"
}
g_c=$(gtab c); g_p=$(gtab p); g_fl=$(gtab fl); g_fr=$(gtab fr)
gain15() { awk 'NR == 31 {printf "%.4f", $2}' "char/gains/gains_$1.txt"; }
ladder_mv=$(awk '{printf "%s%.3f", (NR > 1 ? " " : ""), $2} END {if (NR != 32) exit 1}' char/ladder/ladder.txt) \
  || fail "char/ladder/ladder.txt does not hold 32 codes"

# clock path: five measured codes, the others by linear interpolation
"$tools/clk_table" --wave char/clk/clk.txt --src "v(cksrc)" --ck "v(ck)" --ckb "v(ckb)" \
  --vth "$(calc "$vdd / 2")" --slot0 2.5e-9 --slot 4e-9 --launch 0.7335e-9 --codes 5 > char/clk/table.txt \
  || fail "the clock path's table could not be read (char/clk)"
clk5=$(awk '$1 == "clk_ps" && $2 == "=" {$1 = $2 = ""; print}' char/clk/table.txt)
ckb_ps=$(awk '$1 == "ckb_ps" && $2 == "=" {print $3}' char/clk/table.txt)
clk_ps=$(echo "$clk5" | awk '{ split("0 8 16 24 31", c, " ");
  if (NF != 5) exit 1;
  for (k = 0; k <= 31; k++) {
    for (j = 1; j < 5 && k > c[j+1]; j++);
    v = $j + ($(j+1) - $j) * (k - c[j]) / (c[j+1] - c[j]);
    printf "%s%.2f", (k ? " " : ""), v } }') || fail "the clock table does not hold five codes"

# ---------------------------------------------------------------- 4. the parameter file
{
  echo "# gwafir model parameters, corner $corner: written by benches/model.sh (the model bench's"
  echo "# characterisation) from ngspice runs of the lane's schematics (kit models at $corner, $vdd V,"
  echo "# ${SIGNOFF_TEMP:-?} C); each run's deck and log are in the run folder's char/."
  echo "corner = $corner"
  echo "vdd_v = $vdd"
  echo "ui_ps = $ui_ps"
  echo "dt_ps = $dt_ps"
  echo "n_resp = $n_resp"
  echo "# step responses, sump - sumn in mV, 0->1 step of one TX source, its 50% crossing at t = 0"
  echo "# (benches/char/steps.sp; runs a, b, c; the delay line at ld_ref for s_p)"
  cat responses.txt
  echo "# DC levels (benches/char/dc.sp), mV; vr = 8"
  echo "y0_c_mv = $y0_c"
  echo "y1_c_mv = $y1_c"
  echo "y0_p_mv = $y0_p"
  echo "y1_p_mv = $y1_p"
  echo "yoff_mv = $yoff"
  echo "pad_lo_mv = $pad_lo"
  echo "pad_hi_mv = $pad_hi"
  echo "# vref for vr = 0..15 (benches/char/vref.sp), mV"
  [ "$vref_flat" = 1 ] && echo "# all 16 equal the vr = 8 point: vref_gen's trim is not wired yet (cells/vref_gen.spice)"
  echo "vref_mv = $vref_mv"
  echo "# multiplier tables, gain at code -15..15 over the gain at +15, DC, in place on the summer,"
  echo "# the other taps at 0 (benches/char/gains.sp); gains at +15: c $(gain15 c), p $(gain15 p), fl $(gain15 fl), fr $(gain15 fr)"
  echo "g_c = $g_c"
  echo "g_p = $g_p"
  echo "g_fl = $g_fl"
  echo "g_fr = $g_fr"
  echo "# delay line, input to output, ld = 0..15 (benches/char/dly.sp)"
  echo "dly_ps = $dly_ps"
  echo "ld_ref = $ld_ref"
  echo "# clock path, TX clock source's rising 50% to ck rising through VDD/2 at the slicers, cd = 0..31"
  echo "# (benches/char/clk.sp): measured at cd = 0, 8, 16, 24, 31 ($(echo $clk5)), the codes between"
  echo "# interpolated linearly"
  echo "clk_ps = $clk_ps"
  echo "ckb_ps = $ckb_ps"
  grep '^#' char/clk/table.txt
  echo "# error slicer's threshold thp - thn, t = 0..31 (benches/char/ladder.sp), mV"
  echo "ladder_mv = $ladder_mv"
  echo "# slicer aperture (benches/char/aperture.sp): mean of a rising and a falling +/-10 mV step"
  echo "slicer_aperture_ps = $aperture"
  echo "# offset sigma drawn per slicer: the architecture's budget for untrimmed slicers"
  echo "slicer_sigma_mv = 8"
} > params.txt

# ---------------------------------------------------------------- 5. the model against its source
"$tools/fe_fit" --params params.txt --wave char/prbs/prbs.txt --col ysum \
  --c "$chk_c" --p "$chk_p" --fl "$chk_fl" --fr "$chk_fr" --ui "${ui_ps}e-12" --bits "$chk_bits" --edge 67e-12 \
  --v "0:$chk_t0" --l "42:$chk_dl" --r "85:$chk_dr" --base0 0.2e-9 --base1 0.5e-9 --t0 1e-9 --t1 "$chk_stop" \
  --out char/prbs/fit.txt > fit.txt || fail "the front-end check could not be computed"

# ---------------------------------------------------------------- 6. figures
pk() { awk -v n="$1" '$1 == "#" && $2 == n":" {for (i = 1; i <= NF; i++) if ($i == "pulse" && $(i+1) == "peak") {print $(i+2); exit}}' responses.txt; }
echo "# characterisation of the lane's schematics at $corner (params.txt)"
for r in s_c s_p s_xl s_xr s_fl s_fr; do echo "${r#s_}_pulse_peak_mv = $(pk "$r")"; done
echo "ld_ref = $ld_ref"
echo "dly_ps_ld0 = $(echo "$dly_ps" | awk '{print $1}')"
echo "dly_ps_ld15 = $(echo "$dly_ps" | awk '{print $16}')"
echo "clk_ps_cd0 = $(echo "$clk_ps" | awk '{print $1}')"
echo "clk_ps_cd31 = $(echo "$clk_ps" | awk '{print $32}')"
echo "ckb_ps = $ckb_ps"
echo "ladder_mv_t0 = $(echo "$ladder_mv" | awk '{print $1}')"
echo "ladder_mv_t31 = $(echo "$ladder_mv" | awk '{print $32}')"
echo "slicer_aperture_ps = $aperture"
echo "y0_c_mv = $y0_c"
echo "y1_c_mv = $y1_c"
echo "vref_mv_vr8 = $(echo "$vref_mv" | awk '{print $9}')"
cat fit.txt
cpu_total=0
for r in dly gains steps_a steps_b steps_c clk prbs aperture dc vref ladder; do
  c=$(cpu "$r"); echo "char_cpu_s_$r = $c"; cpu_total=$(calc "$cpu_total + $c")
done
echo "char_cpu_s = $cpu_total"
