#!/usr/bin/env bash
# Tests of the channel model (channel/ch_25mm.spice) against its own targets, by its bench
# (benches/channel.sp, plain ngspice: the channel holds no kit device): victim |S21| at 1 GHz of
# -3.0 +/- 0.3 dB in a 50 ohm system with the pads, FEXT from one neighbour near 10% of its
# swing and negative for a rising aggressor (microstrip, inductive coupling), DC resistance in
# 15-25 ohm, and the transient 1-UI pulse response equal to the one built from S21 by
# tools/pulse_check (within 1% of its peak). Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
need ngspice "$BIN/pulse_check"
mkdir -p "$TMP/benches" "$TMP/channel"
cp "$ROOT/benches/channel.sp" "$TMP/benches/" && cp "$ROOT/channel/ch_25mm.spice" "$TMP/channel/" || { fail setup "bench or channel missing"; exit 1; }
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$TMP/.spiceinit"
( cd "$TMP/benches" && SPICE_USERINIT_DIR=$TMP ngspice -b channel.sp > run.log 2>&1 ) || { fail bench "ngspice failed: $(tail -3 "$TMP/benches/run.log")"; exit 1; }
LOG=$TMP/benches/run.log
# value NAME: the last "NAME = number" that the bench printed
value() { awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$LOG"; }
within() { awk -v g="$2" -v lo="$3" -v hi="$4" 'BEGIN { exit !(g >= lo && g <= hi) }'; }
for c in "s21_db_1ghz -3.3 -2.7" "fext_pct -12 -8" "rdc_ohm 15 25"; do
    set -- $c
    v=$(value "$1") || { fail "$1" "not printed"; continue; }
    if within "$1" "$v" "$2" "$3"; then ok "$1"; else fail "$1" "$v outside [$2, $3]"; fi
done
out=$(cd "$TMP/benches" && "$BIN/pulse_check" channel_s21.txt channel_pulse.txt --amp 1 --t0 100e-12 --edge 66.67e-12 --ui 500e-12 2>&1)
v=$(printf '%s\n' "$out" | awk '$1 == "pulse_error_pct" && $2 == "=" { print $3 }')
if [ -n "$v" ] && within pulse "$v" 0 1; then ok pulse_vs_s21; else fail pulse_vs_s21 "got '$out'"; fi
