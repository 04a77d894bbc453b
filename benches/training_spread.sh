#!/usr/bin/env bash
# training_spread: how far the training's end spreads, on the model (doc/training_spread.md).
# Outside CI (make training_spread). For each characterised parameter file given (one a corner,
# the params.txt of a `model` bench run), the bit-by-bit model trains as the model bench trains
# (gwafir_model train, lane 7's codes at the worst skew), in three sets of draws with fixed seeds:
#   slicer  slicer offsets drawn with --seed 1..N (other dies), the characterised file as it is
#           (seed 1 is the model bench's own run)
#   noise   slicer seed 1, the file perturbed with --perturb-noise-uv U --perturb-seed 1..N
#           (U uV rms on every response sample; ngspice's vntol is 1 uV)
#   dc      slicer seed 1, --perturb-dc-uv U --perturb-seed 1..N (U uV rms on every DC level and
#           every response's baseline)
# and the logic bench's reference on each training's codes (gwafir_model refs: the eye-centre cd
# of the bundle on those codes). Every run's figures go to OUT/runs.txt, one line a run, and the
# spread of each set (min and max of the codes and figures, against the rows' limits) to
# OUT/table.md. Exit status 1 if a run crashed or printed no figures (the table still lists it as
# a run with no figures); a training that ended FAIL or with errors is a result, counted in the
# table, not a crash.
#
# usage: bash benches/training_spread.sh [--seeds N] [--uv U] [--jobs J] [--out DIR] PARAMS...
#   defaults: 20 seeds, 1 uV, 2 trainings at a time, build/training_spread; PARAMS: params.txt
#   files (the corner is read from each file's `corner` key). --table-only: no training; the
#   table from the trainings already in OUT, refs run again on their codes (a run not there
#   counts as not run, never as a result).
# Cost: a training ~16-25 CPU-s, refs ~1 CPU-s; 3 sets x 20 seeds x 3 corners = 180 trainings,
# ~30 minutes at two at a time.
set -euo pipefail

# The whole script is one function, read by bash before it runs, so that an edit of this file
# during a run cannot change the run.
main() {

seeds=20 uv=1 jobs=2 out=build/training_spread table_only=0
files=()
while [ $# -gt 0 ]; do
  case $1 in
    --seeds) seeds=${2:?--seeds needs a number}; shift 2 ;;
    --uv) uv=${2:?--uv needs a number}; shift 2 ;;
    --jobs) jobs=${2:?--jobs needs a number}; shift 2 ;;
    --out) out=${2:?--out needs a folder}; shift 2 ;;
    --table-only) table_only=1; shift ;;
    --*) echo "training_spread: unknown option '$1'" >&2; exit 2 ;;
    *) files+=("$1"); shift ;;
  esac
done
[[ $seeds =~ ^[1-9][0-9]*$ ]] || { echo "training_spread: --seeds must be a whole number >= 1, got '$seeds'" >&2; exit 2; }
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "training_spread: --jobs must be a whole number >= 1, got '$jobs'" >&2; exit 2; }
[[ $uv =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "training_spread: --uv must be a number of uV, got '$uv'" >&2; exit 2; }
[ ${#files[@]} -gt 0 ] || { echo "training_spread: no parameter file given (usage: see the header of benches/training_spread.sh)" >&2; exit 2; }
root=$(pwd)
M=${MODEL:-$root/build/model/gwafir_model}
[ -x "$M" ] || { echo "training_spread: $M is not built (make model)" >&2; exit 2; }

declare -A seen=()
corners=()
for f in "${files[@]}"; do
  [ -s "$f" ] || { echo "training_spread: $f is missing or empty" >&2; exit 2; }
  c=$(awk '$1 == "corner" && $2 == "=" {print $3; n++} END {if (n != 1) exit 1}' "$f") \
    || { echo "training_spread: $f has no single 'corner = ...' line" >&2; exit 2; }
  [ -z "${seen[$c]:-}" ] || { echo "training_spread: two files for corner $c" >&2; exit 2; }
  seen[$c]=$(cd "$(dirname "$f")" && pwd)/$(basename "$f")
  corners+=("$c")
done

mkdir -p "$out"
out=$(cd "$out" && pwd)
# one line a run: CORNER SET SEED ARGS...
list=$out/jobs.txt
: > "$list"
for c in "${corners[@]}"; do
  for s in $(seq 1 "$seeds"); do
    echo "$c slicer $s --seed $s" >> "$list"
    echo "$c noise $s --perturb-noise-uv $uv --perturb-seed $s" >> "$list"
    echo "$c dc $s --perturb-dc-uv $uv --perturb-seed $s" >> "$list"
  done
done

# one run: train, then refs on the codes it wrote; figures to RUN/train.out and RUN/refs.out
one() {
  local c=$1 set=$2 s=$3; shift 3
  local d=$out/$c/$set/$s
  mkdir -p "$d"
  rm -f "$d/ok"
  if "$M" train --params "$P_FILE" --codes-out "$d/codes.txt" --trace "$d/trace.dat" "$@" > "$d/train.out" 2> "$d/train.err" &&
     "$M" refs --params "$P_FILE" --codes "$d/codes.txt" > "$d/refs.out" 2> "$d/refs.err"; then
    touch "$d/ok"
  else
    echo "training_spread: $c $set seed $s failed; see $d/train.err, $d/refs.err" >&2
  fi
}
if [ $table_only = 0 ]; then
  while read -r c set s args; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n 2>/dev/null || true; done
    # shellcheck disable=SC2086
    P_FILE=${seen[$c]} one "$c" "$set" "$s" $args &
  done < "$list"
  wait
else
  # refs again on each training's codes (about a CPU-second a run), so that the table takes the
  # present model's references
  while read -r c set s args; do
    d=$out/$c/$set/$s
    [ -e "$d/ok" ] || continue
    "$M" refs --params "${seen[$c]}" --codes "$d/codes.txt" > "$d/refs.out" 2> "$d/refs.err" \
      || { echo "training_spread: refs failed on $d/codes.txt; see $d/refs.err" >&2; rm -f "$d/ok"; }
  done < "$list"
fi

# ---- the table
runs=$out/runs.txt
keys="train_done train_check_errors train_words words_run_worst worst_skew_ui victim_c victim_p victim_fl victim_fr victim_ld victim_cd ft victim_t victim_vr quiet_eye_mv uncancelled_eye_mv cancelled_eye_mv xtalk_eye_pct model_margin_mv log10_ber fext_left_pct fext_reach"
bad=0
{
  echo "# training_spread runs ($M), written by benches/training_spread.sh: corner set seed, then the train figures and the refs eye_centre_cd; '-' where a figure was not printed"
  echo "corner set seed $keys margin_at_cd_mv best_margin_mv eye_centre_cd cd_open_run cd_off_centre cd_first_sweep ld_search"
  while read -r c set s args; do
    d=$out/$c/$set/$s
    if [ ! -e "$d/ok" ]; then
      if [ $table_only = 1 ] && [ ! -e "$d/train.out" ]; then echo "$c $set $s NOT_RUN"; else echo "$c $set $s CRASHED"; fi
      continue
    fi
    line="$c $set $s"
    for k in $keys; do
      v=$(awk -v n="$k" '$1 == n && $2 == "=" && NF == 3 {print $3}' "$d/train.out")
      line="$line ${v:--}"
    done
    v=$(awk '$1 == "eye_centre_cd" && $2 == "=" && NF == 3 {print $3}' "$d/refs.out")
    # the victim's margin at its trained cd and the most over every cd, its other codes held (refs)
    for k in margin_at_cd_mv best_margin_mv; do
      m=$(awk -v n="$k" '$1 == n && $2 == "=" && NF == 3 {print $3}' "$d/refs.out")
      line="$line ${m:--}"
    done
    # the run of open cd codes (every live lane's margin > 0 on the final codes, refs) that holds
    # the trained cd, and the trained cd's distance from that run's middle (codes; '-' when the
    # trained cd itself is not open)
    cdv=$(awk '$1 == "victim_cd" && $2 == "=" && NF == 3 {print $3}' "$d/train.out")
    mask=$(awk '$1 == "refs:" && $2 == "open" && $3 == "cd" && $4 == "codes" {print $5}' "$d/refs.err")
    run=$(awk -v m="$mask" -v cd="${cdv:--1}" 'BEGIN {
      if (length(m) != 32 || cd < 0 || substr(m, cd + 1, 1) != "1") { print "- -"; exit }
      a = cd; while (a > 0 && substr(m, a, 1) == "1") a--
      b = cd; while (b < 31 && substr(m, b + 2, 1) == "1") b++
      printf "%d..%d %g\n", a, b, cd - (a + b) / 2 }')
    # the first steps' ends from the victim's trace (every 64 words, lane 7) of the worst skew's
    # training: cd after the first clock sweep (first row in LOAD_SEARCH or later: cd rests
    # through LEVEL), ld after the load search (first row in FEXT or later)
    steps=$(awk '$1 !~ /^#/ && NF == 11 {
        if (a == "" && $11 >= 3) a = $7; if (b == "" && $11 >= 4) b = $6 }
        END { printf "%s %s\n", (a == "" ? "-" : a), (b == "" ? "-" : b) }' "$d/trace.dat" 2>/dev/null || echo "- -")
    echo "$line ${v:--} $run $steps"
  done < "$list"
} > "$runs"
grep -q ' CRASHED$' "$runs" && bad=1
grep -q ' NOT_RUN$' "$runs" && echo "training_spread: some runs are not in $out (--table-only): listed as NOT_RUN" >&2

# the spread of each set: min and max of every column, the count of trainings DONE error-free, and
# the count meeting each row's limit (model rows as the model bench prints them; the cancelled eye
# and margin against the transistor lane's rows, as an indication only)
awk -v uv="$uv" -v n="$seeds" -v model="$M" '
  NR == 1 { next }
  NR == 2 { for (i = 1; i <= NF; i++) col[$i] = i; next }
  $4 == "CRASHED" { crash[$1" "$2]++; next }
  $4 == "NOT_RUN" { notrun[$1" "$2]++; next }
  {
    g = $1" "$2
    if (!(g in runs)) order[++ng] = g
    runs[g]++
    if ($(col["train_done"]) == 1 && $(col["train_check_errors"]) == 0) clean[g]++
    for (k in col) {
      v = $(col[k])
      if (v == "-") { miss[g, k]++; continue }
      if (!((g, k) in lo) || v + 0 < lo[g, k]) lo[g, k] = v + 0
      if (!((g, k) in hi) || v + 0 > hi[g, k]) hi[g, k] = v + 0
    }
    limit(g, "xtalk_eye_pct", ">=", 80); limit(g, "train_words", "<=", 262144)
    limit(g, "log10_ber", "<=", -12); limit(g, "fext_left_pct", "<=", 50); limit(g, "fext_reach", ">=", 2)
    limit(g, "cancelled_eye_mv", ">=", 120); limit(g, "model_margin_mv", ">=", 60)
    if ($(col["margin_at_cd_mv"]) != "-" && $(col["best_margin_mv"]) != "-") {
      ml = $(col["best_margin_mv"]) - $(col["margin_at_cd_mv"])
      if (!(g in mloss) || ml > mloss[g]) mloss[g] = ml
    }
    v = $(col["cd_off_centre"])
    if (v == "-") closedcd[g]++
    else {
      dcd = v < 0 ? -v : v
      if (dcd > maxdcd[g]) maxdcd[g] = dcd
      if (dcd > 2) offcentre[g]++
    }
  }
  function limit(g, k, op, x,   v) {
    v = $(col[k])
    if (v == "-") { unmet[g, k]++; return }
    if ((op == ">=" && v + 0 >= x) || (op == "<=" && v + 0 <= x)) met[g, k]++; else unmet[g, k]++
  }
  function mm(g, k) {
    if (!((g, k) in lo)) return "-"
    s = (lo[g, k] == hi[g, k]) ? lo[g, k] : lo[g, k] ".." hi[g, k]
    if ((g, k) in miss) s = s " (" miss[g, k] " not printed)"
    return s
  }
  function rows(g, k) { return (met[g, k] + 0) "/" runs[g] }
  END {
    print "Model (bit-by-bit, gwafir_model train), " n " seeds a set, " uv " uV perturbation; written by benches/training_spread.sh."
    print ""
    print "| corner | set | runs | DONE error-free | c | p | fl | fr | ld | cd | ft | t | vr | cd off the middle of its open run (max; runs > 2; runs on a closed cd) | margin lost to the cd chosen, mV (max) | cd after the first sweep | ld after the load search | worst skew, UI | train_words |"
    print "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    for (q = 1; q <= ng; q++) {
      g = order[q]; split(g, a, " ")
      printf "| %s | %s | %d%s | %d | %s | %s | %s | %s | %s | %s | %s | %s | %s | %g; %d; %d | %s | %s | %s | %s | %s |\n", a[1], a[2], runs[g],
        ((g in crash) ? " (+" crash[g] " crashed)" : "") ((g in notrun) ? " (" notrun[g] " not run)" : ""), clean[g], mm(g, "victim_c"), mm(g, "victim_p"),
        mm(g, "victim_fl"), mm(g, "victim_fr"), mm(g, "victim_ld"), mm(g, "victim_cd"), mm(g, "ft"),
        mm(g, "victim_t"), mm(g, "victim_vr"), maxdcd[g], offcentre[g], closedcd[g], (g in mloss) ? sprintf("%.2f", mloss[g]) : "-", mm(g, "cd_first_sweep"), mm(g, "ld_search"), mm(g, "worst_skew_ui"), mm(g, "train_words")
    }
    print ""
    print "| corner | set | quiet eye mV | uncancelled mV | cancelled mV (lane row >= 120: met) | xtalk_eye_pct (>= 80: met) | margin mV (lane row >= 60: met) | log10_ber (<= -12: met) | fext_left_pct (<= 50: met) | fext_reach (>= 2: met) | train_words (<= 262144: met) |"
    print "|---|---|---|---|---|---|---|---|---|---|---|"
    for (q = 1; q <= ng; q++) {
      g = order[q]; split(g, a, " ")
      printf "| %s | %s | %s | %s | %s (%s) | %s (%s) | %s (%s) | %s (%s) | %s (%s) | %s (%s) | %s (%s) |\n", a[1], a[2],
        mm(g, "quiet_eye_mv"), mm(g, "uncancelled_eye_mv"), mm(g, "cancelled_eye_mv"), rows(g, "cancelled_eye_mv"),
        mm(g, "xtalk_eye_pct"), rows(g, "xtalk_eye_pct"), mm(g, "model_margin_mv"), rows(g, "model_margin_mv"),
        mm(g, "log10_ber"), rows(g, "log10_ber"), mm(g, "fext_left_pct"), rows(g, "fext_left_pct"),
        mm(g, "fext_reach"), rows(g, "fext_reach"), mm(g, "train_words"), rows(g, "train_words")
    }
  }' "$runs" > "$out/table.md"
cat "$out/table.md"
echo "training_spread: runs in $runs, table in $out/table.md" >&2
exit $bad
}
main "$@"
exit
