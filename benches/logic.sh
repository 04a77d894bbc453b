#!/usr/bin/env bash
# The `logic` bench (a signoff command bench, no corners): the logic's self-checking bench around
# the bit-by-bit model. Each case of tests/cases/logic/*.case runs the 16-lane model around the
# Verilated gwafir_ctrl (build/model/gwafir_model logic --case F) on a committed parameter set and
# checks what the case names (model/logic_case.hpp lists the checks). A case with a failed check
# stays in and counts as one failure.
# Prints: failures = N (cases with a failed check), cases = N (cases run), and each case's
# case_NAME_failed = 0|1. Exits non-zero, printing no figure, when the model is not built, there is
# no case, or a case cannot run (a bad file, a crash).
# Run by hand: make bench B=logic   (signoff sim signoff/gwafir.toml logic --corner tt)
set -uo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir" || { echo "logic: cannot make $dir" >&2; exit 2; }
model=$root/build/model/gwafir_model
[ -x "$model" ] || { echo "logic: $model is not built; run make first" >&2; exit 2; }
shopt -s nullglob
cases=("$root"/tests/cases/logic/*.case)
[ ${#cases[@]} -gt 0 ] || { echo "logic: no case in tests/cases/logic" >&2; exit 2; }

failures=0
n=0
lines=()
for c in "${cases[@]}"; do
    name=$(basename "$c" .case)
    if ! "$model" logic --case "$c" > "$dir/$name.out" 2> "$dir/$name.log"; then
        echo "logic: case $name could not run: $(tail -1 "$dir/$name.log")" >&2
        exit 1
    fi
    f=$(awk '$1 == "case_failures" && $2 == "=" && NF == 3 { print $3 }' "$dir/$name.out")
    [[ $f =~ ^[0-9]+$ ]] || { echo "logic: case $name printed no case_failures line" >&2; exit 1; }
    n=$((n + 1))
    head -1 "$dir/$name.log" | sed 's/^/logic: /' >&2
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
