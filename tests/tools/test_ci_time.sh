#!/usr/bin/env bash
# Tests of tools/ci_time (table): a made-up signoff run folder with known times (the files' times set
# by touch), a process record, GNU time's record and a load record: each run's wall and CPU, each
# bench's sum and chain, the whole run's figures; runs that start in the other order; a run that
# never ended; refused
# inputs (a run with no log, a garbled process line, a garbled `times` line, a time record without
# its lines, a folder with no run). And `sample` on this shell's own child, on a descendant working
# elsewhere, and not on a process outside. One ok/FAIL line a case.
. "$(dirname "$0")/lib.sh"
CT=$BIN/ci_time
need "$CT"

# at TIME FILE: create FILE (and its folder; a line in it unless it has one) with its time set to
# 2026-01-01 00:00:00 + TIME s
at() { mkdir -p "$(dirname "$2")"; [ -s "$2" ] || echo "line" >> "$2"; touch -d "@$((1767225600 + $1))" "$2"; }
T0=1767225600
R=$TMP/run/build/signoff/gw
# lane at tt: command bench, 100 s .. 1000 s; its log records times (1m0.5s + 0m1.5s + 10m0s + 0m8s
# = 670 s); lane at ff_cold 120 .. 1320 s, no record
at 100 "$R/spec/lane/tt/command.log.cmd"
printf 'lane: CPU time of the bench at tt (user, system; then its children'"'"'s):\n1m0.5s 0m1.5s\n10m0s 0m8s\n' > "$R/spec/lane/tt/command.log"
at 1000 "$R/spec/lane/tt/command.log"
at 120 "$R/spec/lane/ff_cold/command.log.cmd"
echo "eye_height_mv = 180" > "$R/spec/lane/ff_cold/command.log"
at 1320 "$R/spec/lane/ff_cold/command.log"
# mult: a deck with a post script: 0 .. 40 s (post.log at 45 s) and a sample 10 .. 70 s
at 0 "$R/spec/mult/tt/run.log.cmd"; at 40 "$R/spec/mult/tt/run.log"; at 45 "$R/spec/mult/tt/post.log"
at 10 "$R/spec/mult/tt_sample_1/run.log.cmd"; at 70 "$R/spec/mult/tt_sample_1/run.log"
# a fault's rerun of mult at ff_cold, 1400 .. 2060 s; the fault itself (patch at 1390, its signoff
# run 1395 .. 2070 s)
at 1400 "$R/faults/mult_msb7/run/spec/mult/ff_cold/run.log.cmd"; at 2060 "$R/faults/mult_msb7/run/spec/mult/ff_cold/run.log"
at 1390 "$R/faults/mult_msb7/patch.log.cmd"; at 1390 "$R/faults/mult_msb7/patch.log"
at 1395 "$R/faults/mult_msb7/run.log.cmd"; at 2070 "$R/faults/mult_msb7/run.log"

# processes: two ngspice in mult/tt (30 + 5.5 s), one in its char-like subfolder of the sample
# (50 s), one bash of the lane at ff_cold by its SIGNOFF_DIR (800 s), one make outside every run
# (12 s), and one in the fault's run (600 s)
{
  printf '11\t5\t%s\t%s\t30\tngspice\t%s\t-\n' "$T0" "$((T0 + 40))" "$R/spec/mult/tt"
  printf '12\t6\t%s\t%s\t5.5\tngspice\t%s\t-\n' "$T0" "$((T0 + 40))" "$R/spec/mult/tt"
  printf '13\t7\t%s\t%s\t50\tngspice\t%s\t-\n' "$((T0 + 10))" "$((T0 + 70))" "$R/spec/mult/tt_sample_1/char/x"
  printf '14\t8\t%s\t%s\t800\tbash\t%s\t%s\n' "$((T0 + 120))" "$((T0 + 1320))" "$TMP/run" "$R/spec/lane/ff_cold"
  printf '15\t9\t%s\t%s\t12\tmake\t%s\t-\n' "$T0" "$((T0 + 30))" "$TMP/run"
  printf '16\t10\t%s\t%s\t600\tngspice\t%s\t-\n' "$((T0 + 1400))" "$((T0 + 2060))" "$R/faults/mult_msb7/run/spec/mult/ff_cold"
} > "$TMP/procs.tsv"
printf '\tCommand being timed: "bash .ci/run"\n\tUser time (seconds): 3000.5\n\tSystem time (seconds): 59.5\n\tElapsed (wall clock) time (h:mm:ss or m:ss): 37:30.00\n' > "$TMP/time.txt"
# load readings: one before the runs (left out), 8 and 16 within them
printf '%s 30.0 1 1\n%s 8.0 1 1\n%s 16.0 1 1\n' "$((T0 - 100))" "$((T0 + 50))" "$((T0 + 1000))" > "$TMP/load.txt"

# figure of a run line: runfig PART BENCH RUN COLUMN (4 start, 5 wall, 6 cpu); of a bench line:
# benchfig PART BENCH COLUMN (4 cpu, 6 chain)
runfig() { printf '%s\n' "$OUT" | awk -v p="$1" -v b="$2" -v r="$3" -v k="$4" '$1 == "run" && $2 == p && $3 == b && $4 == r { print $(k + 1) }'; }
benchfig() { printf '%s\n' "$OUT" | awk -v p="$1" -v b="$2" -v k="$3" '$1 == "bench" && $2 == p && $3 == b { print $(k + 1) }'; }
# want CASE GOT WANT TOL
want() { if [ -n "$2" ] && awk -v g="$2" -v w="$3" -v t="$4" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(d <= t) }'; then return 0; fi
         fail "$1" "got '$2', want $3 +/- $4"; return 1; }

run "$CT" table "$R" --procs "$TMP/procs.tsv" --time "$TMP/time.txt" --load "$TMP/load.txt"
if [ "$RC" -ne 0 ]; then fail table "exit $RC: $ERR"; else
  want run_wall "$(runfig spec lane tt 5)" 900 0.5 && want run_wall_post "$(runfig spec mult tt 5)" 45 0.5 &&
    want run_start "$(runfig spec lane ff_cold 4)" 120 0.5 && ok run_wall
  want cpu_procs "$(runfig spec mult tt 6)" 35.5 0.01 && want cpu_subfolder "$(runfig spec mult tt_sample_1 6)" 50 0.01 &&
    want cpu_signoff_dir "$(runfig spec lane ff_cold 6)" 800 0.01 && ok cpu_procs
  # the lane at tt has no process in the record: its log's `times` lines (670 s)
  want cpu_times_log "$(runfig spec lane tt 6)" 670 0.01 && ok cpu_times_log
  want fault_run "$(runfig faults/mult_msb7 mult ff_cold 6)" 600 0.01 && want fault_wall "$(runfig faults/mult_msb7 mult ff_cold 5)" 660 0.5 &&
    want fault_whole "$(runfig faults/mult_msb7 '(fault)' whole 5)" 680 0.5 && ok fault_run
  # bench sums and chains: mult 85.5 CPU-s over 0 .. 70 s; lane 1,470 CPU-s over 100 .. 1,320 s
  want bench_cpu "$(benchfig spec mult 4)" 85.5 0.6 && want bench_chain "$(benchfig spec mult 6)" 70 0.5 &&
    want bench_lane "$(benchfig spec lane 4)" 1470 0.6 && want bench_lane_chain "$(benchfig spec lane 6)" 1220 0.5 && ok bench_sums
  check whole other_cpu_s 12 0.01 runs 6 0 runs_cpu_s 2155.5 0.1 spec_span_s 1320 0.5 all_runs_span_s 2070 0.5 \
    ci_wall_min 37.5 0.001 ci_cpu_min 51 0.01 load_mean 12 0.01 load_max 16 0.01 load_readings 2 0
fi

# without the process record: the lane at tt from its log, the others unknown ('-'); a bench with
# some runs unknown gives a lower bound
run "$CT" table "$R"
if [ "$RC" -ne 0 ]; then fail no_procs "exit $RC: $ERR"; else
  want no_procs_log "$(runfig spec lane tt 6)" 670 0.01 && [ "$(runfig spec mult tt 6)" = "-" ] &&
    [ "$(benchfig spec lane 4)" = ">=670" ] && ok no_procs || fail no_procs "$OUT"
fi

# the other order of starts: the ff_cold lane first; lines follow the start
at 90 "$R/spec/lane/ff_cold/command.log.cmd"
run "$CT" table "$R"
first=$(printf '%s\n' "$OUT" | awk '$1 == "run" && $3 == "lane" { print $4; exit }')
[ "$RC" -eq 0 ] && [ "$first" = ff_cold ] && want order_wall "$(runfig spec lane ff_cold 5)" 1230 0.5 && ok order || fail order "first lane run '$first'"
at 120 "$R/spec/lane/ff_cold/command.log.cmd"

# a run whose log is empty (killed before it printed): no wall, and left out of its bench's chain
cp -a "$TMP/run" "$TMP/r3"
: > "$TMP/r3/build/signoff/gw/spec/lane/ff_cold/command.log"
touch -d "@$((T0 + 120))" "$TMP/r3/build/signoff/gw/spec/lane/ff_cold/command.log"
run "$CT" table "$TMP/r3/build/signoff/gw"
if [ "$RC" -eq 0 ] && [ "$(runfig spec lane ff_cold 5)" = "-" ] && want unended_chain "$(benchfig spec lane 6)" 900 0.5; then ok unended
else fail unended "exit $RC, lane ff_cold wall '$(runfig spec lane ff_cold 5)', lane chain '$(benchfig spec lane 6)'"; fi

# refused inputs
cp -r "$TMP/run" "$TMP/r2"
rm "$TMP/r2/build/signoff/gw/spec/mult/tt/run.log"
run "$CT" table "$TMP/r2/build/signoff/gw"
refused missing_log
sed '3s/\t50\t/\tfifty\t/' "$TMP/procs.tsv" > "$TMP/procs_bad.tsv"
run "$CT" table "$R" --procs "$TMP/procs_bad.tsv"
refused garbled_procs
rm -rf "$TMP/r2" && cp -r "$TMP/run" "$TMP/r2"
printf 'lane: CPU time of the bench at tt\n1m0.5s 0m1.5s\nten minutes\n' > "$TMP/r2/build/signoff/gw/spec/lane/tt/command.log"
run "$CT" table "$TMP/r2/build/signoff/gw"
refused garbled_times
# two records appended (the build, then the tests and signoff): summed
{ printf '\tUser time (seconds): 100\n\tSystem time (seconds): 20\n\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:00.00\n'
  printf '\tUser time (seconds): 3000\n\tSystem time (seconds): 40\n\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:30\n'; } > "$TMP/time2.txt"
run "$CT" table "$R" --time "$TMP/time2.txt"
check time_two_records ci_wall_min 63.5 0.001 ci_cpu_min 52.7 0.01
printf '\tUser time (seconds): 3000.5\n' > "$TMP/time_bad.txt"
run "$CT" table "$R" --time "$TMP/time_bad.txt"
refused time_incomplete
run "$CT" table "$R" --load "$TMP/nosuch.txt"
refused load_missing
mkdir -p "$TMP/empty/spec"
run "$CT" table "$TMP/empty"
refused no_run

# sample: a child of this shell working in a folder under the root is recorded with its CPU, and so
# is a descendant of one working elsewhere (a fault's copy); a process elsewhere is not
mkdir -p "$TMP/sroot/w" "$TMP/else"
( cd "$TMP/sroot/w" && exec awk 'BEGIN { for (i = 0; i < 3e7; i++) s += i }' ) &
child=$!
( cd "$TMP/sroot/w" && ( cd "$TMP/else" && exec awk 'BEGIN { for (i = 0; i < 3e7; i++) s += i; print s > "/dev/null" }' ); wait ) &
parent=$!
( cd "$TMP/else" && exec awk 'BEGIN { for (i = 0; i < 3e7; i++) s += i; printf "" }' ) &
stranger=$!
sleep 0.2
"$CT" sample --root "$TMP/sroot" --out "$TMP/s.tsv" --every-ms 100 & smp=$!
wait "$child" "$parent" "$stranger"
sleep 0.3
kill "$smp"; wait "$smp" 2>/dev/null
line=$(awk -F'\t' -v p="$child" '$1 == p' "$TMP/s.tsv" 2>/dev/null)
cpu=$(printf '%s\n' "$line" | awk -F'\t' '{ print $5 }')
if [ -n "$line" ] && [ "$(printf '%s\n' "$line" | awk -F'\t' '{ print $7 }')" = "$TMP/sroot/w" ] &&
   awk -v c="$cpu" 'BEGIN { exit !(c > 0) }'; then ok sample; else fail sample "no line for pid $child with CPU > 0: '$line'"; fi
if awk -F'\t' -v d="$TMP/else" '$7 == d && $5 > 0 { n++ } END { exit !(n == 1) }' "$TMP/s.tsv"; then ok sample_descendant
else fail sample_descendant "want one process working in $TMP/else (the descendant), got: $(awk -F'\t' -v d="$TMP/else" '$7 == d' "$TMP/s.tsv")"; fi
if awk -F'\t' -v p="$stranger" '$1 == p { f = 1 } END { exit f }' "$TMP/s.tsv"; then ok sample_stranger
else fail sample_stranger "pid $stranger (outside the root, no parent in it) was recorded"; fi
run "$CT" sample --out "$TMP/s2.tsv"
refused sample_no_root

echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ]
