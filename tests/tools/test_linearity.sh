#!/usr/bin/env bash
# Tests of tools/linearity: known answers, the 2%-of-mean-step rise threshold on both sides,
# the worst picked in both orders, and bad inputs that must fail. The gain tables are written
# here by awk (exact decimal values). The program is $TOOLS_BIN/linearity (default
# build/tools); if it is missing or not executable the whole file fails.
# Prints "ok NAME" / "FAIL NAME" per case; exits non-zero if any failed.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
BIN=${TOOLS_BIN:-$root/build/tools}
tool=$BIN/linearity
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
fails=0
[ -f "$tool" ] && [ -x "$tool" ] || { echo "FAIL tool_missing: $tool not found"; exit 1; }

# table NAME AWK_EXPR_FOR_GAIN_OF_k : writes codes -15..15 with gain g(k)
table() { awk -v OFS=' ' "BEGIN{for(k=-15;k<=15;k++){g=$2; printf \"%d %.9f\n\", k, g}}" > "$work/$1"; }

# expect NAME FILE NONMONO PCT : the tool must exit 0 and print exactly these figures
expect() {
  local out; out=$("$tool" "$work/$2" 2>&1); local rc=$?
  if [ $rc -eq 0 ] && grep -qx "nonmonotonic_steps = $3" <<<"$out" \
     && grep -qx "linearity_error_pct = $4" <<<"$out"; then echo "ok $1"
  else echo "FAIL $1 (rc=$rc: $(tr '\n' ' ' <<<"$out"))"; fails=$((fails+1)); fi
}
# reject NAME ARGS... : the tool must exit non-zero
reject() {
  local name=$1; shift
  if "$tool" "$@" >/dev/null 2>&1; then echo "FAIL $name (accepted)"; fails=$((fails+1))
  else echo "ok $name"; fi
}

table ramp.txt 'k/15'
expect ideal_ramp ramp.txt 0 0.000
# one bent code: +0.06 at code 5 on a span of 2 -> 3.000 %
table bent.txt 'k/15 + (k==5 ? 0.06 : 0)'
expect bent_code_3pct bent.txt 0 3.000
# code 8 below code 7 (the 0111 -> 1000 fold): one step that does not rise
table fold.txt '(k==8 ? 6.5/15 : k/15)'
expect fold_0111_1000 fold.txt 1 5.000
# a ramp of the opposite sign: all 30 steps fall
table neg.txt '-k/15'
expect opposite_sign neg.txt 30 0.000
# a flat step counts (does not rise)
table flat.txt '(k==3 ? 2/15 : k/15)'
expect flat_step flat.txt 1 3.333
# a step that rises by 1% of the mean step (1/15) is within the DC solution's tolerance: it
# counts as not rising; 2.01/15 at code 3 -> 0.99/15 off the line on a span of 2 -> 3.300 %
table rise1pct.txt '(k==3 ? 2.01/15 : k/15)'
expect rise_1pct_of_step rise1pct.txt 1 3.300
# 1.5% is still below the threshold (a threshold halved to 1% would count it as a rise):
# 2.015/15 at code 3 -> 0.985/30 -> 3.283 %
table rise15pm.txt '(k==3 ? 2.015/15 : k/15)'
expect rise_1p5pct_of_step rise15pm.txt 1 3.283
# a rise of 3% of the mean step is a rise (a threshold doubled to 4% would not count it): 2.03/15 at code 3 -> 0.97/30 -> 3.233 %
table rise3pct.txt '(k==3 ? 2.03/15 : k/15)'
expect rise_3pct_of_step rise3pct.txt 0 3.233
# on a falling table (span < 0) the threshold is still positive: a step that falls by 1% of
# the mean step does not rise, so all 30 steps count; -2.01/15 at code 3 -> 3.300 %
table fall1pct.txt '(k==3 ? -2.01/15 : -k/15)'
expect opposite_sign_small_fall fall1pct.txt 30 3.300
# unequal errors in both orders: 1% at -10 and 2.5% at +10, then swapped
table worst_late.txt 'k/15 + (k==-10 ? 0.02 : 0) + (k==10 ? -0.05 : 0)'
table worst_early.txt 'k/15 + (k==-10 ? -0.05 : 0) + (k==10 ? 0.02 : 0)'
expect worst_last worst_late.txt 0 2.500
expect worst_first worst_early.txt 0 2.500
# bad inputs
reject missing_file "$work/nothing.txt"
reject no_argument
head -n 30 "$work/ramp.txt" > "$work/short.txt"
reject thirty_lines "$work/short.txt"
sed '12s/.*/-4 0.2x/' "$work/ramp.txt" > "$work/garbled.txt"
reject garbled_number "$work/garbled.txt"
sed '12s/.*/-4 nan/' "$work/ramp.txt" > "$work/nan.txt"
reject nan_gain "$work/nan.txt"
awk 'NR==3{t=$0; getline; print; print t; next}1' "$work/ramp.txt" > "$work/order.txt"
reject codes_out_of_order "$work/order.txt"
{ cat "$work/ramp.txt"; echo "16 1.1"; } > "$work/long.txt"
reject thirty_two_lines "$work/long.txt"
awk '{print $1, 0.5}' "$work/ramp.txt" > "$work/zero.txt"
reject zero_span "$work/zero.txt"
reject one_bad_of_two "$work/ramp.txt" "$work/short.txt"
if out=$("$tool" --help 2>&1) && grep -q '^usage' <<<"$out" && grep -q '0.02' <<<"$out"; then
  echo "ok help"; else echo "FAIL help (no usage with the 2% rise threshold)"; fails=$((fails+1)); fi

[ $fails -eq 0 ] || { echo "$fails case(s) failed"; exit 1; }
echo "all cases passed"
