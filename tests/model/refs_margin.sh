#!/usr/bin/env bash
# Tests of gwafir_model refs' margin figures (margin_at_cd_mv, best_margin_mv, best_margin_cd):
# each against the eye sub-command's model_margin_mv on the same codes with cd set, which reaches
# the slicer margin through its own path (one victim and its two neighbours at the codes' skew, not
# the bundle); the best is no lower than the margin at every cd 0..31, and the codes' own cd, given
# on either side of the best, reads its own margin. A missing codes file fails.
# Input: the committed tt case tests/cases/logic/base_tt.txt and codes written here.
# Prints one ok/FAIL line a case and "N passed, M failed"; exit non-zero if any failed.
# MODEL=path overrides build/model/gwafir_model.
# The case helpers (ok, fail, run, refused) and ROOT and TMP come from tests/tools/lib.sh.
. "$(dirname "$0")/../tools/lib.sh"
M=${MODEL:-$ROOT/build/model/gwafir_model}
P=$ROOT/tests/cases/logic/base_tt.txt
if [ ! -x "$M" ] || [ ! -s "$P" ]; then
    echo "FAIL setup: $M is not built (make model) or $P is missing"
    echo "0 passed, 1 failed"
    exit 1
fi
codes() { printf 'c = 13\np = -1\nfl = 0\nfr = 0\nld = 2\ncd = %s\nft = 0\nt = 8\nvr = 7\nes = 0\nskew_l_ui = 0.6875\nskew_r_ui = 0.6875\n' "$1" > "$2"; }
fig() { awk -v n="$1" '$1 == n && $2 == "=" && NF == 3 { print $3 }' "$2"; }
same() { awk -v a="$1" -v b="$2" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && b != "" && d <= 0.011) }'; }

# the margin at every cd from the eye sub-command
for cd in $(seq 0 31); do
    codes "$cd" "$TMP/k$cd.txt"
    "$M" eye --params "$P" --codes "$TMP/k$cd.txt" --bits 127 > "$TMP/e$cd.out" 2>/dev/null || { echo "FAIL setup: eye failed at cd $cd"; exit 1; }
done
best=$(for cd in $(seq 0 31); do echo "$cd $(fig model_margin_mv "$TMP/e$cd.out")"; done | sort -k2,2gr -k1,1n | head -1)
read -r bcd bm <<< "$best"
# cd 6 and cd 30 lie on either side of the best on this file; each reads its own margin
for cd in 6 30; do
    if ! "$M" refs --params "$P" --codes "$TMP/k$cd.txt" > "$TMP/r$cd.out" 2>"$TMP/r$cd.err"; then
        fail "refs_cd$cd" "exit non-zero: $(cat "$TMP/r$cd.err")"; continue
    fi
    at=$(fig margin_at_cd_mv "$TMP/r$cd.out"); rb=$(fig best_margin_mv "$TMP/r$cd.out"); rc=$(fig best_margin_cd "$TMP/r$cd.out")
    want=$(fig model_margin_mv "$TMP/e$cd.out")
    if ! same "$at" "$want"; then fail "refs_cd$cd" "margin_at_cd_mv $at, eye's margin at cd $cd $want"
    elif ! same "$rb" "$bm" || [ "$rc" != "$bcd" ]; then fail "refs_cd$cd" "best $rb mV at cd $rc, eye's best $bm mV at cd $bcd"
    elif [ "$cd" = "$bcd" ]; then fail "refs_cd$cd" "the codes' cd is the best: the case does not tell the two apart"
    else ok "refs_cd$cd"; fi
done
# refused: a missing codes file
if "$M" refs --params "$P" --codes "$TMP/none.txt" > "$TMP/x.out" 2>/dev/null || grep -q ' = ' "$TMP/x.out"; then
    fail refuse_missing_codes "refs ran or printed a figure without a codes file"
else ok refuse_missing_codes; fi

echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ]
