#!/usr/bin/env bash
# The `model` bench (a signoff command bench): characterises the lane's blocks on the schematic at
# the corner signoff gives, writes the model's parameter file params.txt in the run folder, checks
# the model's responses against one transistor front-end transient, then trains on the model
# (build/model/gwafir_model train --params params.txt --codes-out codes.txt; its training trace and
# the quiet, uncancelled and cancelled eyes go to training.dat and xtalk_eye.dat for doc/plots/).
# Prints the measured figures and the model's as `name = value` lines; exits non-zero when a
# simulation, a measurement, the front-end check or the model fails.
# Environment (from signoff): SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_VDD. Run by hand: make bench B=model CORNER=tt (signoff sim signoff/gwafir.toml model).
# The `lane` bench can run the same steps: `bash benches/model.sh` in its own run folder leaves
# params.txt and codes.txt there (and its figures on stdout).
#
# Decks (benches/char/, one a measurement; this script writes only the run's lines around them):
#   dly.sp    delay line table dly_ps (ld 0..15), and ld_ref = the code nearest one UI
#   steps.sp  the step responses: runs a (cursor), b (post), and c0..c3 (the FEXT taps at ft = 0..3)
#   dc.sp     DC levels: y0/y1 for cursor and post, yoff, pad levels
#   vref.sp   vref for vr = 0..15
#   gains.sp  the four multipliers' 31-code tables, in place on the summer
#   ladder.sp the threshold ladder's table, t = 0..31
#   clk.sp    the clock path's delay table clk_ps (cd 0..31) and ckb_ps
#   aperture.sp  the slicer's aperture, by bisection on the timing of a small input step
#   prbs.sp   one front-end transient of a short PRBS7 pattern, for the model's check
# At most three ngspice runs at a time for the lane bench's steps and two for the model bench
# (GWAFIR_CHAR_RUNS, 1..8; 1 runs them one after another); each is one thread. They start longest first (the estimates in est_cpu below); the runs
# that need no ld_ref (the clock path, the aperture and the DC tables) beside the delay line's.
# Cost (schematic, one thread a run; the tree before the changes below and this one run side by
# side, one ngspice run at a time each, on the shared 8 cores at a load of 9-12; user CPU of the
# whole `signoff sim ... model`, training included): tt 256 CPU-s against 309 before
# (characterisation 235 against 292: steps_a 34, steps_b 15, steps_c 51 for its four trim
# settings against 98 for c0..c3, clk 46 for its three codes against 39 for three sessions, prbs
# 41, dc 16 against 18); ff_cold 320 against 581 (characterisation 297 against 551: steps_c 52
# against 234 for c0..c3, prbs 60, clk 52 against 74, dc 42 against 54). On a quieter
# machine (load ~8) the characterisation took 189 / 191 / 235 CPU-s at tt / ss_hot / ff_cold. A
# run's CPU-seconds move by +-20% with the machine's load. The lane bench's steps (--for-lane) leave
# out prbs (36-60 CPU-s).
# Three runs at a time against one (tt, schematic, the cells of 8406bf3, `signoff sim ... model` by
# hand, GWAFIR_CHAR_RUNS=1 and then 3, a shared 8-core machine at a load of 22-30 and short of memory):
# params.txt and codes.txt the same bit for bit; the characterisation 375 -> 314 s of wall (221 ->
# 237 CPU-s), the whole bench 446 -> 338 s. On that machine every run had ~30% of a core; with a
# core a run the characterisation's ~220 CPU-s take ~80 s of wall (its longest run, steps_c, ~50 s,
# starts after the delay line's ~15; an estimate from the runs' CPU seconds, not a run). The lane's
# steps (--for-lane) three at a time, by hand at tt with signoff's start-up file (load 6-9):
# params.txt and codes.txt the same bit for bit as the model bench's; the characterisation 85 s of
# wall (232 CPU-s), 111 s with the training.
# What changed (benches/char/steps.sp has the figures): the step runs' edges had been taken in 20 ps
# steps, 1.5 mV (tt) and 3.0 mV (ff_cold) off a tight reference on s_c; trtol 1 and a 100 ps cap
# put short steps on the edges and long ones in the tails (every response closer to the reference,
# ~40% less CPU); their operating points go straight to source stepping (at ff_cold the fl = fr =
# +15 point took ~4,900 gmin-stepping iterations, ~40 CPU-s a trim setting; ~140 now); run c holds
# the four trim settings in one session (alterparam, reset; the same waveforms, bit for bit), which
# reads and expands the kit and cells once (~6 CPU-s a run at tt); likewise the clock path's
# three codes (clk.sp, ~2.6 CPU-s a read at tt), and dc.sp moves its codes by alter, not reset (the
# same levels to every digit printed). The trained codes moved with
# the responses (tt: fr 15 -> 13, ld 2 -> 4, cd 6 -> 21; ff_cold: fl, fr 14 -> 15, ld 3 -> 5; ss_hot:
# fr 5 -> 6, ld 7 -> 4, cd 12 -> 25); every model figure stayed on its side of its row's limit.
# Tried and not kept: a larger step cap in clk.sp (25 or 50 ps: clk_ps 4.8-8 ps off the reference
# against 1.6-2.2) and in dly.sp (trtol 1, 100 ps: 4 ps against 0.2); trtol 1 in prbs.sp (twice the
# CPU); source stepping in dc.sp (at reltol 1e-4 its levels moved 0.001-0.002 mV off the reference,
# at 1e-5 it cost more than it saved at tt); a second transient after `alter` in one session (it
# started from the last run's state: the victim's TX pad at 0.21 V against 0.74).
#
# Argument: --for-lane (the `lane` bench's model steps): the same characterisation and training
# without the front-end check (the prbs run and front_end_fit_pct, step 5 and 7), which nothing
# the lane bench reads depends on; the `model` bench (no argument) runs and gates it (row
# model_front_end_fit). The run says so on stderr.
set -euo pipefail

# The whole bench is one function, read by bash before it runs, so that an edit of this file during
# a run cannot change the run (bash reads a plain script line by line as it goes).
main() {

for_lane=0
case "${1:-}" in
  --for-lane) for_lane=1; shift ;;
  "") ;;
  *) echo "model: unexpected argument '$1' (none, or --for-lane; see the header of benches/model.sh)" >&2; exit 2 ;;
esac
[ $# -eq 0 ] || { echo "model: unexpected argument '$1'" >&2; exit 2; }

root=$(pwd)
dir=${SIGNOFF_DIR:?model: SIGNOFF_DIR is not set (run through signoff)}
corner=${SIGNOFF_CORNER:?model: SIGNOFF_CORNER is not set}
header=${SIGNOFF_HEADER:?model: SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?model: SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?model: SIGNOFF_VDD is not set}
tools=$root/build/tools
for t in step_resp fe_fit clk_table char_tables prbs_pwl; do
  [ -x "$tools/$t" ] || { echo "model: $tools/$t is not built; run make first" >&2; exit 2; }
done
# runs side by side (each one ngspice thread): a count, 1..8. Three for the lane bench's steps, whose
# chain is CI's longest; two for the model bench, which signoff runs beside the three lane transients
# (2.6 GB each): a characterisation run holds ~1.5 GB, and three a corner took CI's used memory to
# 20.5 of its 23.5 GiB (the datasheet, CI's time). The runs' results do not depend on the count.
default_pool=2; [ $for_lane = 1 ] && default_pool=3
pool=${GWAFIR_CHAR_RUNS:-$default_pool}
[[ $pool =~ ^[1-8]$ ]] || { echo "model: GWAFIR_CHAR_RUNS='$pool' is not a count of 1..8" >&2; exit 2; }
[ "$pool" = "$default_pool" ] || echo "model: $pool characterisation runs at a time (GWAFIR_CHAR_RUNS)" >&2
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

# a pool of $pool: spawn NAME starts it in the background once fewer than $pool runs are going (a
# run already started is not started again); finished NAME... waits for those runs and fails unless
# each of them ran clean. The runs are independent decks, one ngspice thread each: the pool's size
# changes when they run, not what they write (params.txt at tt was the same bit for bit with one run
# at a time and with three).
declare -A spawned=()
spawn() {
  [ -z "${spawned[$1]:-}" ] || return 0
  spawned[$1]=1
  while [ "$(jobs -rp | wc -l)" -ge "$pool" ]; do wait -n 2>/dev/null || true; done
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
# est_cpu NAME: a run's CPU seconds as measured at tt (lane bench, schematic, a shared machine at a
# load of ~11 on 8 cores), for the order only; a run not listed counts as long, so it starts early
est_cpu() {
  case $1 in
    steps_c) echo 45 ;; prbs) echo 44 ;; clk) echo 34 ;; steps_a) echo 33 ;; dc) echo 18 ;;
    steps_b) echo 15 ;; dly) echo 17 ;; aperture|gains) echo 12 ;; vref|ladder) echo 3 ;;
    *) echo 40 ;;
  esac
}
# longest_first NAME...: the names, the longest run first (ties in the order given)
longest_first() {
  local r i=0
  for r in "$@"; do printf '%s %d %s\n' "$(est_cpu "$r")" $((i++)) "$r"; done | sort -k1,1nr -k2,2n | awk '{print $3}'
}
# calc EXPR: a number from awk (bc takes no exponents)
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

# code lines for the front end: codes NAME=VALUE ... (the rest at their defaults)
# (ft: the FEXT paths' corner trim, DR23, 0..3; 0 is every trim leg off)
codes() {
  local c=0 p=0 fl=0 fr=0 ld=${ld_ref:-8} t=16 vr=8 es=0 ft=0 kv
  for kv in "$@"; do
    case ${kv%%=*} in c|p|fl|fr|ld|t|vr|es|ft) ;; *) echo "model: codes: unknown code '$kv'" >&2; exit 2 ;; esac
    eval "${kv%%=*}=${kv#*=}"
  done
  echo ".param c_code=$c p_code=$p fl_code=$fl fr_code=$fr ld_code=$ld t_code=$t vr_code=$vr es_code=$es ft_code=$ft"
}

# ---------------------------------------------------------------- 1. the delay line (ld_ref)
deck dly dly
deck gains gains
deck vref vref
deck ladder ladder
# the clock path's codes measured (0 and 31 required): ~10 CPU-s a code at tt
clk_codes="0 16 31"
# one run, the first code first and the others in the same session (benches/char/clk.sp: clk.txt,
# clk_cd<code>.txt)
clk_lines=(".csparam cd_more=$(($(echo $clk_codes | wc -w) - 1))")
i=0
for k in $clk_codes; do
  [ $i -gt 0 ] && clk_lines+=(".csparam cd_next$i=$k")
  i=$((i + 1))
done
deck clk clk channel -- ".param cd_code=${clk_codes%% *}" "${clk_lines[@]}"
deck aperture aperture
spawn dly
# the runs that need no ld_ref fill the other slots meanwhile, longest first (clk ~34, gains and
# aperture ~12, vref and ladder ~3 CPU-s against the delay line's ~17 at tt)
for r in $(longest_first clk gains aperture vref ladder); do spawn "$r"; done
finished dly
[ -s char/dly/dly.txt ] || { echo "model: the delay-line run wrote no table" >&2; exit 1; }
if grep -q '^dly_failed' char/dly/ngspice.log; then
  echo "model: the delay line's table is incomplete at $corner:" >&2
  grep '^dly: ' char/dly/ngspice.log >&2; exit 1
fi
dly_ps=$("$tools/char_tables" column char/dly/dly.txt 16 2) || { echo "model: char/dly/dly.txt does not hold 16 codes" >&2; exit 1; }
# ld_ref: the code whose delay is nearest one UI; the post tap's response is taken there
ld_ref=$("$tools/char_tables" nearest char/dly/dly.txt "$ui_ps") || { echo "model: no ld_ref from char/dly/dly.txt" >&2; exit 1; }

# ---------------------------------------------------------------- 2. everything else
# step runs (benches/char/steps.sp): the cursor's response is read for 10 ns (it creeps ~10 mV
# from 1 to 10 ns at tt); the post tap's and the neighbours' for 5 ns, then held (after 5 ns they
# move < 0.5 mV at tt, schematic: the delay line limits the cursor's creep)
deck steps_a steps front_end -- "$(codes c=15)" ".param tsv=0.5n tsl=11n tsr=16.5n tstop=21.6n" ".csparam ft_more=0"
deck steps_b steps front_end -- "$(codes p=15)" ".param tsv=0.5n tsl=40n tsr=40n tstop=5.6n" ".csparam ft_more=0"
# the FEXT taps' responses at each setting of the trim ft (s_fl_K, s_fr_K): one run, ft = 0 first,
# then ft = 1..3 in the same session (benches/char/steps.sp: steps.txt, steps_ft1..3.txt)
ft_codes="0 1 2 3"
deck steps_c steps front_end -- "$(codes fl=15 fr=15 ft=0)" ".param tsv=40n tsl=0.5n tsr=6n tstop=11.1n" \
  ".csparam ft_more=$(echo $ft_codes | wc -w | awk '{print $1 - 1}')"
deck dc dc front_end -- "$(codes c=15)"
# the front end's check: a short PRBS7 on all three sources, every tap non-zero, neighbours skewed;
# the victim from phase 36, whose first 16 bits (0100010110011101) carry 10 transitions, single
# bits and a run of three (phase 0 starts with seven 1s and six 0s); the neighbours 42 and 85 after
# The check runs before training, so it takes a fixed trim code, chk_ft (the middle code 1; the
# model reads s_fl_1 / s_fr_1 for it, through a view of params.txt, char/prbs/params_check.txt)
chk_c=14 chk_p=-4 chk_fl=6 chk_fr=-6 chk_ft=1
chk_pv=36 chk_pl=78 chk_pr=121
chk_bits=16 chk_t0=0.5e-9 chk_dl=0.625e-9 chk_dr=0.75e-9 chk_stop=8.5e-9
if [ $for_lane = 0 ]; then
mkdir -p char/prbs
{
  "$tools/prbs_pwl" --name Vdata --nodes "dsrc 0" --ui "${ui_ps}e-12" --bits "$chk_bits" --phase "$chk_pv" --lo 0 --hi "$vdd" --edge 67e-12 --delay "$chk_t0"
  "$tools/prbs_pwl" --name Vaggl --nodes "asl 0" --ui "${ui_ps}e-12" --bits "$chk_bits" --phase "$chk_pl" --lo 0 --hi "$vdd" --edge 67e-12 --delay "$chk_dl"
  "$tools/prbs_pwl" --name Vaggr --nodes "asr 0" --ui "${ui_ps}e-12" --bits "$chk_bits" --phase "$chk_pr" --lo 0 --hi "$vdd" --edge 67e-12 --delay "$chk_dr"
} > char/prbs/sources.spice || { echo "model: prbs_pwl failed" >&2; exit 1; }
deck prbs prbs front_end -- "$(codes c=$chk_c p=$chk_p fl=$chk_fl fr=$chk_fr ft=$chk_ft)" ".param tstop=$chk_stop" \
  ".include $dir/char/prbs/sources.spice"
fi
runs2="steps_a steps_b steps_c clk prbs aperture dc vref ladder"
if [ $for_lane = 1 ]; then
  runs2=$(printf '%s\n' $runs2 | grep -vx prbs | xargs)
  echo "model: the lane bench's model steps (--for-lane): no front-end check (prbs run, front_end_fit_pct); the model bench runs it" >&2
fi
for r in $(longest_first $runs2); do spawn "$r"; done
finished gains $runs2

# ---------------------------------------------------------------- 3. reading the runs
fail() { echo "model: $*" >&2; exit 1; }
# step_resp NAME FILE TS [HOLD]: the response in waveform FILE of the source stepping at TS (its ramp
# starts there; its 50% crossing, TS + 33.5 ps, is t = 0); the level before is the mean over the
# 300 ps before TS
resp() {
  local ts=$3 hold=()
  [ -n "${4:-}" ] && hold=(--hold "$4")
  "$tools/step_resp" --wave "$2" --col ysum --t50 "$(calc "$ts + 33.5e-12")" \
    --base0 "$(calc "$ts - 300e-12")" --base1 "$ts" --dt "${dt_ps}e-12" --n "$n_resp" --name "$1" "${hold[@]}"
}
{
  resp s_c char/steps_a/steps.txt 0.5e-9
  resp s_p char/steps_b/steps.txt 0.5e-9 5e-9
  resp s_xl char/steps_a/steps.txt 11e-9 5e-9
  resp s_xr char/steps_a/steps.txt 16.5e-9 5e-9
  for k in $ft_codes; do
    w=char/steps_c/steps_ft$k.txt; [ "$k" = 0 ] && w=char/steps_c/steps.txt
    resp "s_fl_$k" "$w" 0.5e-9 5e-9
    resp "s_fr_$k" "$w" 6e-9 5e-9
  done
} > responses.txt || fail "a step response could not be read"
# each TX source's delay to its TX pad: the pad's step reaching half its final value, from the
# source's 50% crossing (victim through the SST driver, a neighbour through its 50 ohm)
tx_delay_v=$("$tools/step_resp" --wave char/steps_a/steps.txt --col "v(tv)" --t50 0.5335e-9 --base0 0.2e-9 \
  --base1 0.5e-9 --dt "${dt_ps}e-12" --n 1000 --name d --cross50 | awk '{print $3}') || fail "no TX pad delay (victim)"
tx_delay_n=$("$tools/step_resp" --wave char/steps_a/steps.txt --col "v(tl)" --t50 11.0335e-9 --base0 10.7e-9 \
  --base1 11e-9 --dt "${dt_ps}e-12" --n 900 --name d --cross50 | awk '{print $3}') || fail "no TX pad delay (neighbour)"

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
gtab() { "$tools/char_tables" gain "char/gains/gains_$1.txt" | head -1; }
g_c=$(gtab c) && g_p=$(gtab p) && g_fl=$(gtab fl) && g_fr=$(gtab fr) || fail "a gain table is malformed (char/gains)"
gain15() { "$tools/char_tables" gain "char/gains/gains_$1.txt" | awk '$2 == "G(+15)" {print $4}'; }
ladder_mv=$("$tools/char_tables" column char/ladder/ladder.txt 32 2) || fail "char/ladder/ladder.txt does not hold 32 codes"

# clock path: the measured codes (one run, a transient each), the others by linear interpolation
clk5="" ckb5=""
for k in $clk_codes; do
  w=char/clk/clk_cd$k.txt; [ "$k" = "${clk_codes%% *}" ] && w=char/clk/clk.txt
  "$tools/clk_table" --wave "$w" --src "v(cksrc)" --ck "v(ck)" --ckb "v(ckb)" \
    --vth "$(calc "$vdd / 2")" --slot0 0 --slot 5.5e-9 --launch 1.2335e-9 --codes 1 > "char/clk/table_cd$k.txt" \
    || fail "the clock path's delay at cd = $k could not be read (char/clk, $w)"
  clk5="$clk5 $(awk '$1 == "clk_ps" && $2 == "=" && NF == 3 {print $3}' "char/clk/table_cd$k.txt")"
  ckb5="$ckb5 $(awk '$1 == "ckb_ps" && $2 == "=" && NF == 3 {print $3}' "char/clk/table_cd$k.txt")"
done
ckb_ps=$(echo "$ckb5" | awk -v n="$(echo $clk_codes | wc -w)" '{if (NF != n) exit 1; for (i = 1; i <= NF; i++) m += $i; printf "%.2f", m / NF}') \
  || fail "the clock runs gave no ckb lag"
clk_ps=$("$tools/char_tables" interp "$clk_codes" "$clk5" 32) || fail "the clock runs did not give every measured code"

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
  echo "# (benches/char/steps.sp; runs a, b, c (ft = 0..3); the delay line at ld_ref for s_p; s_fl_K and"
  echo "# s_fr_K with the FEXT trim at ft = K; g_fl and g_fr below are taken at ft = 0)"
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
  echo "# (benches/char/clk.sp): measured at cd = $(echo $clk_codes | sed 's/ /, /g') ($(echo $clk5) ps), the codes"
  echo "# between interpolated linearly (at tt, schematic, runs of their own: the line from 0 to 16"
  echo "# missed cd = 8 by 0.4 ps and the one from 16 to 31 missed cd = 24 by 2.7 ps)"
  echo "clk_ps = $clk_ps"
  echo "ckb_ps = $ckb_ps"
  echo "# ckb lag at cd = $(echo $clk_codes | sed 's/ /, /g'):$ckb5 ps (ckb_ps is their mean)"
  echo "# error slicer's threshold thp - thn, t = 0..31 (benches/char/ladder.sp), mV"
  echo "ladder_mv = $ladder_mv"
  echo "# slicer aperture (benches/char/aperture.sp): mean of a rising and a falling +/-10 mV step"
  echo "slicer_aperture_ps = $aperture"
  echo "# offset sigma drawn per slicer: the architecture's budget for untrimmed slicers"
  echo "slicer_sigma_mv = 8"
  echo "# summing-node DC offset sigma drawn per lane (DR30; the victim's held at 0, model/bundle.hpp):"
  echo "# the dr30_sum_offset row's 3-sigma limit over 3, the figure the bleeds are being sized to."
  echo "# Today's bleeds give 14.47 mV (sigma of the mult bench's sum_offset_trained_mv over its 20"
  echo "# mismatch samples at tt, schematic); drawn at that figure the training ends in FAIL (time-out"
  echo "# in LEVEL, vr pinned at a rail) on 8 of 12 dies at tt (signoff/pending, dr30_training_today)"
  echo "sum_sigma_mv = 2.5"
  echo "# each TX source's 50% crossing to its TX pad's 50% of its step (benches/char/steps.sp, run a)"
  echo "tx_delay_v_ps = $tx_delay_v"
  echo "tx_delay_n_ps = $tx_delay_n"
} > params.txt

# ---------------------------------------------------------------- 5. the model against its source
# (not in the lane bench's steps, --for-lane: fit.txt then stays empty and step 7 is not run)
: > fit.txt
if [ $for_lane = 0 ]; then
# fe_fit reads s_fl and s_fr: the check's view of params.txt names the chk_ft responses so
awk -v k="$chk_ft" '{print} $1 == "s_fl_"k && $2 == "=" {$1 = "s_fl"; print} $1 == "s_fr_"k && $2 == "=" {$1 = "s_fr"; print}' \
  params.txt > char/prbs/params_check.txt || fail "the front-end check's parameter view could not be written"
[ "$(grep -cE '^s_f[lr] = ' char/prbs/params_check.txt)" = 2 ] || fail "params.txt holds no s_fl_$chk_ft / s_fr_$chk_ft"
"$tools/fe_fit" --params char/prbs/params_check.txt --wave char/prbs/prbs.txt --col ysum \
  --c "$chk_c" --p "$chk_p" --fl "$chk_fl" --fr "$chk_fr" --ui "${ui_ps}e-12" --bits "$chk_bits" --edge 67e-12 \
  --v "$chk_pv:$chk_t0" --l "$chk_pl:$chk_dl" --r "$chk_pr:$chk_dr" --base0 0.2e-9 --base1 0.5e-9 --t0 1e-9 --t1 "$chk_stop" \
  --out char/prbs/fit.txt > fit.txt || fail "the front-end check could not be computed"
fi

# ---------------------------------------------------------------- 6. figures
pk() { awk -v n="$1" '$1 == "#" && $2 == n":" {for (i = 1; i <= NF; i++) if ($i == "pulse" && $(i+1) == "peak") {print $(i+2); exit}}' responses.txt; }
echo "# characterisation of the lane's schematics at $corner (params.txt)"
for r in s_c s_p s_xl s_xr $(for k in $ft_codes; do printf 's_fl_%s s_fr_%s ' "$k" "$k"; done); do
  echo "${r#s_}_pulse_peak_mv = $(pk "$r")"
done
echo "ld_ref = $ld_ref"
echo "dly_ps_ld0 = $(echo "$dly_ps" | awk '{print $1}')"
echo "dly_ps_ld15 = $(echo "$dly_ps" | awk '{print $16}')"
echo "clk_ps_cd0 = $(echo "$clk_ps" | awk '{print $1}')"
echo "clk_ps_cd31 = $(echo "$clk_ps" | awk '{print $32}')"
echo "ckb_ps = $ckb_ps"
echo "ladder_mv_t0 = $(echo "$ladder_mv" | awk '{print $1}')"
echo "ladder_mv_t31 = $(echo "$ladder_mv" | awk '{print $32}')"
echo "slicer_aperture_ps = $aperture"
echo "tx_delay_v_ps = $tx_delay_v"
echo "tx_delay_n_ps = $tx_delay_n"
echo "y0_c_mv = $y0_c"
echo "y1_c_mv = $y1_c"
echo "vref_mv_vr8 = $(echo "$vref_mv" | awk '{print $9}')"
cat fit.txt
cpu_total=0
for r in dly gains $runs2; do
  c=$(cpu "$r"); echo "char_cpu_s_$r = $c"; cpu_total=$(calc "$cpu_total + $c")
done
echo "char_cpu_s = $cpu_total"

# ---------------------------------------------------------------- 7. the check's verdict
# Bound on the front end's fit: 10% rms of the signal. The model must agree with the transistor
# lane on eye height within 20% (locked row model_agreement); the responses' own misfit may take
# at most half of that, as the lane bench's comparison adds the clocked slicers, the clock path and
# the training. At tt (schematic, 20 bits of this check) a misfit of 5.3% rms went with an
# eye-height difference of 1.4% on the same bits folded at 2 GHz (185.6 mV model against 183.1 mV,
# a one-off analysis of char/prbs/fit.txt, not a bench figure); most of the misfit is the delay
# line's limiting (in a first pattern the post tap's part lagged the step's prediction by ~70 ps
# and was 11% smaller), so 10% keeps the eye well inside its 20%.
fit_bound=10
if [ $for_lane = 0 ]; then
  fit_pct=$(awk '$1 == "front_end_fit_pct" && $2 == "=" {print $3}' fit.txt)
  [ -n "$fit_pct" ] || fail "the front-end check printed no front_end_fit_pct"
  if ! awk -v f="$fit_pct" -v b="$fit_bound" 'BEGIN {exit !(f <= b)}'; then
    fail "the model's responses disagree with the transistor front end at $corner: front_end_fit_pct = $fit_pct > $fit_bound (char/prbs/fit.txt holds both waveforms)"
  fi
fi

# ---------------------------------------------------------------- 8. training on the model
model=$root/build/model/gwafir_model
if [ ! -x "$model" ]; then
  echo "model: $model is not built (the bit-by-bit model, model/); params.txt is written, training did not run" >&2
  exit 1
fi
if ! "$model" train --params params.txt --codes-out codes.txt --trace training.dat --eyes xtalk_eye.dat > model.log 2> model.err; then
  echo "model: gwafir_model train failed at $corner:" >&2; tail -5 model.err >&2; exit 1
fi
[ -s codes.txt ] || fail "gwafir_model wrote no codes.txt"
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' model.log
}
main "$@"
exit
