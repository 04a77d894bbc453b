#!/usr/bin/env bash
# Tests of tools/prbs_pwl: the PRBS7 definition typed in by hand, its period, the phase,
# the PWL corner points and levels, refused inputs, and the source run in ngspice and
# measured by tools/eye. Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
P=$BIN/prbs_pwl
need "$P"

# Definition: b[0..6] = 1, b[n] = b[n-6] XOR b[n-7], b[0] first. First 28 bits by hand:
# 1111111, then b7..b12 = 0, b13 = b7^b6 = 1, b14..b18 = 0, b19 = b13^b12 = 1,
# b20 = b14^b13 = 1, b21..b24 = 0, b25 = b19^b18 = 1, b26 = b20^b19 = 0, b27 = b21^b20 = 1.
run "$P" --text --bits 28
if [ "$RC" -eq 0 ] && [ "$OUT" = "1111111000000100000110000101" ]; then ok "first_28_bits"
else fail "first_28_bits" "got '$OUT' (exit $RC)"; fi

# Period 127 (prime, so no shorter period unless constant), 64 ones a period, longest runs
# 7 ones and 6 zeros, and the whole of 381 bits equal to the recurrence run here in awk.
run "$P" --text --bits 381
want=$(awk 'BEGIN { for (n = 0; n < 381; n++) { b[n] = n < 7 ? 1 : (b[n-6] + b[n-7]) % 2; printf "%d", b[n] }; print "" }')
p1=${OUT:0:127}; p2=${OUT:127:127}; p3=${OUT:254:127}
ones=$(printf '%s' "$p1" | tr -cd 1 | wc -c)
run1=$(printf '%s%s\n' "$p1" "$p1" | grep -o '1*' | awk '{ if (length($0) > m) m = length($0) } END { print m }')
run0=$(printf '%s%s\n' "$p1" "$p1" | grep -o '0*' | awk '{ if (length($0) > m) m = length($0) } END { print m }')
if [ "$RC" -eq 0 ] && [ "$OUT" = "$want" ] && [ "$p1" = "$p2" ] && [ "$p2" = "$p3" ] \
   && [ "$ones" -eq 64 ] && [ "$run1" -eq 7 ] && [ "$run0" -eq 6 ]; then ok "period_127"
else fail "period_127" "ones=$ones run1=$run1 run0=$run0 (exit $RC)"; fi

# Phase: phase 5 is the sequence from b[5]; phase 132 = 127 + 5 is the same.
run "$P" --text --bits 381; full=$OUT
run "$P" --text --bits 60 --phase 5; ph5=$OUT
run "$P" --text --bits 60 --phase 132; ph132=$OUT
if [ "$ph5" = "${full:5:60}" ] && [ "$ph132" = "$ph5" ] && [ "$ph5" != "${full:0:60}" ]; then ok "phase_offset"
else fail "phase_offset" "phase 5 '$ph5' / 132 '$ph132'"; fi

# PWL: values of the source (linear between its points) against the bits, the levels and
# the ramp that starts at each boundary after the delay. 10 bits 1111111000 at phase 0.
pwl_eval() {  # pwl_eval FILE T...: value of the PWL at each T
    local f=$1; shift
    awk -v ts="$*" '
        /^\*/ { next }
        { line = line " " $0 }
        END {
            sub(/.*PWL\(/, "", line); sub(/\).*/, "", line); gsub(/\+/, " ", line)
            n = split(line, w, " "); np = 0
            for (i = 1; i + 1 <= n; i += 2) { np++; t[np] = w[i] + 0; v[np] = w[i+1] + 0 }
            m = split(ts, q, " ")
            for (j = 1; j <= m; j++) {
                x = q[j] + 0; y = v[np]
                if (x <= t[1]) y = v[1]
                else for (i = 2; i <= np; i++) if (x <= t[i]) { y = v[i-1] + (v[i]-v[i-1]) * (x-t[i-1]) / (t[i]-t[i-1]); break }
                printf "%.6f ", y
            }
            print ""
        }' "$f"
}
run "$P" --ui 500p --bits 10 --phase 0 --lo 0.2 --hi 1.6 --edge 40p --delay 1n --name vtx --nodes "a 0"
printf '%s\n' "$OUT" > "$TMP/pwl.txt"
# before the delay: '0' level; bit centres 1.25n + k*0.5n; bit 0's ramp 1n..1.04n (mid 1.02n);
# bit 7's falling ramp starts at 1n + 7*0.5n = 4.5n (mid 4.52n); end holds bit 9.
got=$(pwl_eval "$TMP/pwl.txt" 0.5e-9 1.02e-9 1.04e-9 1.25e-9 4.25e-9 4.5e-9 4.52e-9 4.75e-9 5.75e-9 9e-9)
want="0.200000 0.900000 1.600000 1.600000 1.600000 1.600000 0.900000 0.200000 0.200000 0.200000 "
if [ "$RC" -eq 0 ] && [ "$got" = "$want" ] && printf '%s\n' "$OUT" | grep -q '^vtx a 0 PWL($'; then ok "pwl_points"
else fail "pwl_points" "got '$got', want '$want' (exit $RC)"; fi

# --out writes the same text as stdout.
run "$P" --ui 500p --bits 10 --lo 0.2 --hi 1.6 --edge 40p --delay 1n --name vtx --nodes "a 0" --out "$TMP/o.txt"
if [ "$RC" -eq 0 ] && [ -z "$OUT" ] && cmp -s "$TMP/o.txt" "$TMP/pwl.txt"; then ok "out_file"
else fail "out_file" "file differs from stdout (exit $RC)"; fi

# --form bsrc: the same corner points as the PWL form, written as an ngspice B source
# "bname np nn V = pwl(time, t0, v0, ...)"; the values at the same instants as pwl_points.
run "$P" --ui 500p --bits 10 --phase 0 --lo 0.2 --hi 1.6 --edge 40p --delay 1n --name bsig --nodes "a 0" --form bsrc
printf '%s\n' "$OUT" > "$TMP/bsrc.txt"
# the same points: strip the B-source syntax (name line, "time" and the commas) into the PWL shape
sed -e 's/^bsig a 0 V = pwl(time$/vtx a 0 PWL(/' -e 's/,//g' -e 's/, as a B source$//' "$TMP/bsrc.txt" > "$TMP/bsrc_as_pwl.txt"
got=$(pwl_eval "$TMP/bsrc_as_pwl.txt" 0.5e-9 1.02e-9 1.04e-9 1.25e-9 4.25e-9 4.5e-9 4.52e-9 4.75e-9 5.75e-9 9e-9)
if [ "$RC" -eq 0 ] && [ "$got" = "$want" ] && head -2 "$TMP/bsrc.txt" | grep -q '^bsig a 0 V = pwl(time$' \
   && grep -q '^+, 0, 0.2, 1e-09, 0.2,' "$TMP/bsrc.txt" && ! grep -q 'PWL' "$TMP/bsrc.txt" \
   && [ "$(grep -v '^\*' "$TMP/bsrc.txt" | tr -cd ',' | wc -c)" -eq 12 ]; then ok "bsrc_points"
else fail "bsrc_points" "got '$got', want '$want' (exit $RC)"; fi
run "$P" --ui 500p --bits 10 --lo 0 --hi 1.8 --edge 40p --nodes "a 0" --form bsrc --name vsig; refused "bsrc_needs_b_name"
run "$P" --ui 500p --bits 10 --lo 0 --hi 1.8 --edge 40p --nodes "a 0" --form spline;           refused "unknown_form"
run "$P" --ui 500p --bits 10 --lo 0 --hi 1.8 --edge 40p --nodes "a 0" --name bsig;             refused "pwl_needs_v_name"
run "$P" --bits 10 --text --form bsrc;                                                         refused "text_takes_no_form"

run "$P" --help
if [ "$RC" -eq 0 ] && printf '%s' "$OUT" | grep -q '^usage'; then ok "help"; else fail "help" "exit $RC"; fi

base=(--ui 500p --bits 10 --lo 0 --hi 1.8 --nodes "a 0")
run "$P" "${base[@]}" --edge 500p;            refused "edge_not_below_ui"
run "$P" --ui 5x0p --bits 10 --lo 0 --hi 1.8 --edge 40p --nodes "a 0"; refused "garbled_number"
run "$P" --ui 500p --bits 0 --lo 0 --hi 1.8 --edge 40p --nodes "a 0"; refused "zero_bits"
run "$P" --ui 500p --bits 10 --lo 0 --hi 1.8 --edge 40p;             refused "missing_nodes"
run "$P" "${base[@]}" --edge 40p --slew 3;    refused "unknown_option"
run "$P" "${base[@]}" --edge;                 refused "missing_value"
run "$P" --ui 500p --bits 10 --lo 1 --hi 1 --edge 40p --nodes "a 0"; refused "equal_levels"

# In ngspice: 140 bits at phase 9, delay 0.3 ns, 0 / 1.8 V through 50 ohm into 50 ohm.
# Window from bit 2 (t0 = 1.3 ns) for 130 bits: eye lag 2 from phase 9, height 900 mV.
# Flat from the ramp's end (40 ps, 42 ps after rounding in the file) to 498 ps: phase 268-270.
# Open from one crossing (20 ps, half way up the ramp) to the next (520 ps): every 2 ps phase
# but 20 ps, 249 of 250, 0.996 UI.
need ngspice "$BIN/eye"
cp "$ROOT/tests/cases/prbs_pwl/line_load.sp" "$TMP/"
"$P" --ui 500p --bits 140 --phase 9 --lo 0 --hi 1.8 --edge 40p --delay 0.3n --name vdata --nodes "a 0" > "$TMP/prbs.inc"
if (cd "$TMP" && timeout 120 ngspice -b line_load.sp > ngspice.log 2>&1) && [ -s "$TMP/line_load.txt" ]; then
    run "$BIN/eye" --wave "$TMP/line_load.txt" --diff "v(rx)" --ui 500p --t0 1.3n --t1 66.3n --phase 9 --step 2p
    check "ngspice_eye" eye_height_mv 900 0.5 eye_width_ui 0.996 0.002 eye_phase_ps 269 1 eye_lag_bits 2 0
else
    fail "ngspice_eye" "ngspice run failed: $(tail -3 "$TMP/ngspice.log" 2>/dev/null)"
fi

# The B-source form in ngspice, same run as ngspice_eye: the same eye (the waveform is the same;
# only the simulator's breakpoints differ).
mkdir -p "$TMP/b" && cp "$ROOT/tests/cases/prbs_pwl/line_load.sp" "$TMP/b/"
"$P" --ui 500p --bits 140 --phase 9 --lo 0 --hi 1.8 --edge 40p --delay 0.3n --name bdata --nodes "a 0" --form bsrc > "$TMP/b/prbs.inc"
if (cd "$TMP/b" && timeout 120 ngspice -b line_load.sp > ngspice.log 2>&1) && [ -s "$TMP/b/line_load.txt" ]; then
    run "$BIN/eye" --wave "$TMP/b/line_load.txt" --diff "v(rx)" --ui 500p --t0 1.3n --t1 66.3n --phase 9 --step 2p
    check "ngspice_eye_bsrc" eye_height_mv 900 0.5 eye_width_ui 0.996 0.002 eye_phase_ps 269 1 eye_lag_bits 2 0
else
    fail "ngspice_eye_bsrc" "ngspice run failed: $(tail -3 "$TMP/b/ngspice.log" 2>/dev/null)"
fi
