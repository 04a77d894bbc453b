#!/usr/bin/env bash
# Tests of benches/training_spread.sh's tables on a stand-in model (a short script written here
# that prints known figures for each set and seed, in place of build/model/gwafir_model): the
# spread (min..max) of a code given high-then-low in one set and low-then-high in another (and the
# largest margin lost to the cd chosen, likewise), the
# count meeting a row at its bound and just past it, the trained cd's distance from the middle of
# its open run of codes and a cd on a closed code, the first sweep's cd and the load search's ld
# from the trace, a training that crashed (listed, exit 1) and one that did not train (its
# figures not printed: unmet, never a pass). Bad arguments and files fail with exit 2.
# Prints one ok/FAIL line a case and "N passed, M failed"; exit non-zero if any failed.
# The case helpers (ok, fail, run, refused) and ROOT and TMP come from tests/tools/lib.sh.
. "$(dirname "$0")/../tools/lib.sh"
S=${SPREAD:-$ROOT/benches/training_spread.sh}

# the stand-in model: train prints figures by set (from its options) and seed; refs prints a mask
# with codes 7..17 and 20..30 open
cat > "$TMP/model" <<'EOF'
#!/usr/bin/env bash
cmd=$1; shift
set=slicer seed=1 codes=
while [ $# -gt 0 ]; do
  case $1 in
    --seed) seed=$2 ;;
    --perturb-noise-uv) set=noise ;;
    --perturb-dc-uv) set=dc ;;
    --perturb-seed) seed=$2 ;;
    --codes-out) codes=$2 ;;
    --codes) codes_in=$2 ;;
    --trace) trace=$2 ;;
  esac
  shift 2
done
if [ "$cmd" = refs ]; then
  # margin at the codes' cd 90 mV; the most over cd 4 / 1 / 6 mV more for cd 20 / 8 / 19
  cd=$(awk '$1 == "cd" {print $3}' "$codes_in")
  case $cd in 20) l=4 ;; 8) l=1 ;; 19) l=6 ;; *) l=0 ;; esac
  echo "refs: open cd codes 00000001111111111100111111111110" >&2
  echo "eye_centre_cd = 12"; echo "margin_at_cd_mv = 90"; echo "best_margin_mv = $((90 + l))"; exit 0
fi
# cd, xtalk_eye_pct, log10_ber by set and seed (the order reversed between slicer and noise)
case $set$seed in
  slicer1) cd=20 x=85 b=-20 ;;  slicer2) cd=8 x=79.99 b=-11.5 ;;
  noise1) cd=8 x=79.99 b=-11.5 ;;  noise2) cd=19 x=80 b=-12 ;;
  dc1) echo "stand-in: a crash" >&2; exit 1 ;;
  dc2) cd=10 ;;
esac
printf 'c = 13\ncd = %s\n' "$cd" > "$codes"
printf '# word c p fl fr ld cd t vr es state\n0 13 0 0 0 8 16 16 8 0 1\n64 13 0 0 0 8 14 16 8 0 2\n128 13 0 0 0 8 14 16 8 0 3\n192 13 0 0 0 5 14 16 8 0 4\n256 13 0 0 0 5 %s 16 8 0 7\n' "$cd" > "$trace"
if [ "$set" = dc ]; then
  echo "train_done = 0"; echo "train_check_errors = 3"; echo "victim_cd = $cd"; echo "untrained_log10_ber = -3"; exit 0
fi
echo "train_done = 1"; echo "train_check_errors = 0"; echo "train_words = 2000$seed"
echo "victim_cd = $cd"; echo "xtalk_eye_pct = $x"; echo "log10_ber = $b"
EOF
chmod +x "$TMP/model"
printf '# stand-in\ncorner = tt\n' > "$TMP/p_tt.txt"

OUT=$(MODEL="$TMP/model" bash "$S" --seeds 2 --jobs 1 --out "$TMP/o" "$TMP/p_tt.txt" 2> "$TMP/err"); RC=$?
runs=$TMP/o/runs.txt
row() { awk -F'|' -v s="$1" -v n="$2" '$3 ~ "^ " s " $" { c++; if (c == n) print }' "$TMP/o/table.md"; }
col() { echo "$1" | awk -F'|' -v i="$2" '{ gsub(/^ +| +$/, "", $(i + 1)); print $(i + 1) }'; }
# table 1 columns: corner set runs clean c p fl fr ld cd ft t vr cdoff mloss first_cd ld_search words
# table 2 columns: corner set quiet unc cancelled xtalk margin ber left reach words
if [ "$RC" -ne 1 ]; then fail crash_exit "want exit 1 (a crashed run), got $RC: $(cat "$TMP/err")"
elif ! grep -q '^tt dc 1 CRASHED$' "$runs"; then fail crash_exit "the crashed run is not listed in runs.txt"
else ok crash_exit; fi

s1=$(row slicer 1); n1=$(row noise 1); d1=$(row dc 1); s2=$(row slicer 2); n2=$(row noise 2); d2=$(row dc 2)
[ "$(col "$s1" 10)" = "8..20" ] && [ "$(col "$n1" 10)" = "8..19" ] && ok cd_spread_both_orders \
  || fail cd_spread_both_orders "slicer cd '$(col "$s1" 10)' (want 8..20), noise '$(col "$n1" 10)' (want 8..19)"
[ "$(col "$s2" 6)" = "79.99..85 (1/2)" ] && [ "$(col "$n2" 6)" = "79.99..80 (1/2)" ] && ok xtalk_row_at_bound \
  || fail xtalk_row_at_bound "slicer '$(col "$s2" 6)' (want 79.99..85 (1/2)), noise '$(col "$n2" 6)' (want 79.99..80 (1/2))"
[ "$(col "$s2" 8)" = "-20..-11.5 (1/2)" ] && [ "$(col "$n2" 8)" = "-12..-11.5 (1/2)" ] && ok ber_row_at_bound \
  || fail ber_row_at_bound "slicer '$(col "$s2" 8)', noise '$(col "$n2" 8)'"
# slicer: cd 20 in run 20..30 (middle 25: off 5), cd 8 in 7..17 (middle 12: off 4); noise: cd 19 closed
[ "$(col "$s1" 14)" = "5; 2; 0" ] && [ "$(col "$n1" 14)" = "4; 1; 1" ] && ok cd_off_centre \
  || fail cd_off_centre "slicer '$(col "$s1" 14)' (want 5; 2; 0), noise '$(col "$n1" 14)' (want 4; 1; 1)"
[ "$(col "$s1" 16)" = "14" ] && [ "$(col "$s1" 17)" = "5" ] && ok first_steps \
  || fail first_steps "cd after the first sweep '$(col "$s1" 16)' (want 14), ld '$(col "$s1" 17)' (want 5)"
# margin lost to the cd chosen: slicer 4 then 1, noise 1 then 6 (the larger, in both orders)
[ "$(col "$s1" 15)" = "4.00" ] && [ "$(col "$n1" 15)" = "6.00" ] && ok margin_loss_both_orders \
  || fail margin_loss_both_orders "slicer '$(col "$s1" 15)' (want 4.00), noise '$(col "$n1" 15)' (want 6.00)"
# dc: seed 1 crashed, seed 2 did not train: one run, none clean, its rows unmet
[ "$(col "$d1" 3)" = "1 (+1 crashed)" ] && [ "$(col "$d1" 4)" = "0" ] && [ "$(col "$d2" 6)" = "- (0/1)" ] \
  && [ "$(col "$d2" 8)" = "- (0/1)" ] && ok untrained_unmet \
  || fail untrained_unmet "runs '$(col "$d1" 3)', clean '$(col "$d1" 4)', xtalk '$(col "$d2" 6)', ber '$(col "$d2" 8)'"

# --table-only on a folder with a run missing: listed as not run, never as a result
rm -rf "$TMP/o/tt/noise/2"
MODEL="$TMP/model" bash "$S" --seeds 2 --out "$TMP/o" --table-only "$TMP/p_tt.txt" > /dev/null 2>&1
if grep -q '^tt noise 2 NOT_RUN$' "$runs" && [ "$(col "$(row noise 1)" 3)" = "1 (1 not run)" ]; then ok table_only_not_run
else fail table_only_not_run "$(grep '^tt noise 2' "$runs")"; fi

# refused: exit 2 and a message
refuse() {
  local name=$1; shift
  MODEL="$TMP/model" bash "$S" --out "$TMP/r" "$@" > /dev/null 2> "$TMP/rerr"; local rc=$?
  if [ $rc -eq 2 ] && [ -s "$TMP/rerr" ]; then ok "$name"; else fail "$name" "want exit 2 and a message, got $rc"; fi
}
printf 'vdd_v = 1.8\n' > "$TMP/nocorner.txt"
refuse refuse_no_file
refuse refuse_missing_file "$TMP/none.txt"
refuse refuse_no_corner "$TMP/nocorner.txt"
refuse refuse_same_corner_twice "$TMP/p_tt.txt" "$TMP/p_tt.txt"
refuse refuse_bad_seeds --seeds 0 "$TMP/p_tt.txt"
refuse refuse_bad_uv --uv 1mV "$TMP/p_tt.txt"
MODEL="$TMP/none" bash "$S" --out "$TMP/r" "$TMP/p_tt.txt" > /dev/null 2>&1
[ $? -eq 2 ] && ok refuse_no_model || fail refuse_no_model "a missing model did not stop the run"

echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ]
