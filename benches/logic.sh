#!/usr/bin/env bash
# The `logic` bench (a signoff command bench, no corners): the logic's self-checking bench around
# the bit-by-bit model. Each case of tests/cases/logic/*.case runs the 16-lane model around the
# Verilated gwafir_ctrl (build/model/gwafir_model logic --case F) on a committed parameter set and
# checks what the case names (model/logic_case.hpp lists the checks). A case with a failed check
# stays in and counts as one failure. A check a case lists as a miss at a skew (`listed_miss`)
# and that fails there is printed as a listed miss and counted in misses, not in failures.
# Arguments: none (every case, the `logic` bench), or case names (tests/cases/logic/NAME.case), for
# a bench of a few cases (`logic_post`: the cases that train the post tap on the characterised
# files of the three corners, where a wrong LMS sign on p takes p to a rail and the lanes err). A
# named case that does not exist fails the bench.
# The cases run side by side, at most three at a time (GWAFIR_LOGIC_RUNS, 1..8), one model process
# (one thread) each, a case over several skews first (the longest); their lines are printed in the
# cases' order whatever order they end in.
# Cost (the cases of 4973f22, `signoff sim ... logic` by hand on an otherwise idle 8-core machine,
# load ~2): 22 cases, 451 CPU-s and 2.6 minutes of wall; the three cases over 16 skews first
# (within_real 128 CPU-s, within_reach 117, reach_real 82), the other 19 (6-10 CPU-s each) in the
# slots they free. With the post tap's LMS sign inverted a case stops in ~1.5 CPU-s (training
# ends FAIL on a time-out).
# Prints: failures = N (cases with a failed check), cases = N (cases run), misses = N (listed
# misses, every case), each case's case_NAME_failed = 0|1 and, for a case with listed misses,
# case_NAME_misses = N; on stderr each case's first log line, its listed misses, its wall and CPU seconds, and
# the bench's CPU seconds (logic_cpu_s, the cases' user and system time). Exits non-zero,
# printing no figure, when the model is not built, there is no case, or a case cannot run (a bad
# file, a crash).
# Run by hand: make bench B=logic   (signoff sim signoff/gwafir.toml logic --corner tt)
set -uo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir" || { echo "logic: cannot make $dir" >&2; exit 2; }
model=$root/build/model/gwafir_model
[ -x "$model" ] || { echo "logic: $model is not built; run make first" >&2; exit 2; }
runs=${GWAFIR_LOGIC_RUNS:-3}
[[ $runs =~ ^[1-8]$ ]] || { echo "logic: GWAFIR_LOGIC_RUNS='$runs' is not a count of 1..8" >&2; exit 2; }
shopt -s nullglob
if [ $# -eq 0 ]; then
    cases=("$root"/tests/cases/logic/*.case)
else
    cases=()
    for n in "$@"; do
        [[ $n =~ ^[A-Za-z0-9_]+$ ]] || { echo "logic: '$n' is not a case name" >&2; exit 2; }
        [ -f "$root/tests/cases/logic/$n.case" ] || { echo "logic: no case tests/cases/logic/$n.case" >&2; exit 2; }
        cases+=("$root/tests/cases/logic/$n.case")
    done
fi
[ ${#cases[@]} -gt 0 ] || { echo "logic: no case in tests/cases/logic" >&2; exit 2; }

# one case: its figures to NAME.out, its log to NAME.log, its exit status to NAME.rc and its wall
# and CPU seconds to NAME.time (GNU time), written last
one() {
    local c=$1 name
    name=$(basename "$c" .case)
    rm -f "$dir/$name.rc" "$dir/$name.time"
    /usr/bin/time -f '%e %U %S' -o "$dir/$name.time.tmp" "$model" logic --case "$c" > "$dir/$name.out" 2> "$dir/$name.log"
    echo $? > "$dir/$name.rc"
    mv "$dir/$name.time.tmp" "$dir/$name.time"
}
[ -x /usr/bin/time ] || { echo "logic: /usr/bin/time is not installed" >&2; exit 2; }
# longest first: a case over several skews (`skews = N`, N runs of training) before the others
order=()
for c in "${cases[@]}"; do grep -qE '^skews *=' "$c" && order+=("$c"); done
for c in "${cases[@]}"; do grep -qE '^skews *=' "$c" || order+=("$c"); done
for c in "${order[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$runs" ]; do wait -n 2>/dev/null || true; done
    one "$c" &
done
wait

failures=0
misses=0
n=0
lines=()
for c in "${cases[@]}"; do
    name=$(basename "$c" .case)
    rc=$(cat "$dir/$name.rc" 2>/dev/null)
    if [ "$rc" != 0 ]; then
        echo "logic: case $name could not run (exit ${rc:-none}): $(tail -1 "$dir/$name.log" 2>/dev/null)" >&2
        exit 1
    fi
    f=$(awk '$1 == "case_failures" && $2 == "=" && NF == 3 { print $3 }' "$dir/$name.out")
    [[ $f =~ ^[0-9]+$ ]] || { echo "logic: case $name printed no case_failures line" >&2; exit 1; }
    m=$(awk '$1 == "case_misses" && $2 == "=" && NF == 3 { print $3 }' "$dir/$name.out")
    [[ $m =~ ^[0-9]+$ ]] || { echo "logic: case $name printed no case_misses line" >&2; exit 1; }
    n=$((n + 1))
    read -r wall user sys < "$dir/$name.time" || { echo "logic: case $name left no time record" >&2; exit 1; }
    echo "logic: $(head -1 "$dir/$name.log") [${wall} s wall, $(awk -v u="$user" -v s="$sys" 'BEGIN { print u + s }') CPU-s]" >&2
    if [ "$m" -gt 0 ]; then
        misses=$((misses + m))
        grep -E '^MISS ' "$dir/$name.log" | sed "s/^/logic: $name: /" >&2
        lines+=("case_${name}_misses = $m")
    fi
    if [ "$f" -gt 0 ]; then
        failures=$((failures + 1))
        grep -E '^(ok|FAIL) ' "$dir/$name.log" | sed "s/^/logic: $name: /" >&2
        lines+=("case_${name}_failed = 1")
    else
        lines+=("case_${name}_failed = 0")
    fi
done
printf '%s\n' "${lines[@]}"
echo "failures = $failures"
echo "cases = $n"
echo "misses = $misses"
# the bench's CPU time: the cases' model runs, user and system (GNU time's records above)
for c in "${cases[@]}"; do cat "$dir/$(basename "$c" .case).time"; done |
  awk '{ s += $2 + $3 } END { printf "logic: logic_cpu_s %.1f (the cases, user and system), %d cases\n", s, NR }' >&2
