#!/usr/bin/env bash
# Tests of tools/eye on summing-node waveforms written here, of known eye. Bit m of the
# generated stream (PRBS7 from phase G, a = +1 for '1', -1 for '0') occupies
# [S + m*UI, S + (m+1)*UI), UI = 500 ps, and within it
#   y = A * a[m] * g(phi) + B * a[m-1],   g: 0 at phi = 0, 1 at phi = c, 0 at phi = UI
# (a triangle; B is the previous bit's ISI). At the right lag, h(phi) = 2*(A*g - B), so with
# A = 0.3 V, B = 0.05 V: height 500 mV at phase c, open where g > 1/6. For c = 210 ps that
# is 35 < phi < 451.7 ps: phases 36..450 ps on a 2 ps grid, 208 of 250, 0.832 UI; for
# c = 290 ps, 48.3 < phi < 465: 50..464 ps, also 208. Window: t0 = 1 ns (bit 2 when S = 0),
# 130 bits, so lag = G + 2 - P for the transmitter phase P given to eye.
# Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
E=$BIN/eye
need "$E"

# sum FILE G A B c S STYLE: STYLE diff (one column v(sum)), pn (v(sump), v(sumn) around
# 1.35 V) or np (p and n swapped). Rows at phi = 0, c and UI - 0.5 ps of each bit only.
sum() {
    awk -v G="$2" -v A="$3" -v B="$4" -v c="$5" -v S="$6" -v style="$7" '
        function row(t, y) {
            if (style == "diff") printf "%.6e %.9e\n", t * 1e-12, y
            else if (style == "pn") printf "%.6e %.9e %.9e\n", t * 1e-12, 1.35 + y / 2, 1.35 - y / 2
            else printf "%.6e %.9e %.9e\n", t * 1e-12, 1.35 - y / 2, 1.35 + y / 2
        }
        BEGIN {
            for (n = 0; n < 127; n++) b[n] = n < 7 ? 1 : (b[n-6] + b[n-7]) % 2
            if (style == "diff") print "time v(sum)"; else print "time v(sump) v(sumn)"
            if (S > 0) row(0, 0)
            prev = 2 * b[(G + 126) % 127] - 1
            for (m = 0; m < 140; m++) {
                a = 2 * b[(G + m) % 127] - 1; t = S + 500 * m
                row(t, B * prev)
                row(t + c, A * a + B * prev)
                row(t + 499.5, A * a * 0.5 / (500 - c) + B * prev)
                prev = a
            }
        }' > "$1"
}
eye_run() {  # eye_run FILE PHASE [options]
    local f=$1 p=$2; shift 2
    run "$E" --wave "$f" --ui 500p --t0 1n --t1 66n --phase "$p" --step 2p "$@"
}

sum "$TMP/d210.txt" 3 0.3 0.05 210 0 diff
eye_run "$TMP/d210.txt" 0 --diff sum
check "early_eye"   eye_height_mv 500 0.5 eye_width_ui 0.832 0.002 eye_phase_ps 210 1 eye_lag_bits 5 0
eye_run "$TMP/d210.txt" 3 --diff "V(SUM)"
check "phase_given" eye_height_mv 500 0.5 eye_lag_bits 2 0
sum "$TMP/d290.txt" 3 0.3 0.05 290 0 diff
eye_run "$TMP/d290.txt" 0 --diff sum
check "late_eye"    eye_height_mv 500 0.5 eye_width_ui 0.832 0.002 eye_phase_ps 290 1 eye_lag_bits 5 0
sum "$TMP/g118.txt" 118 0.3 0.05 210 0 diff
eye_run "$TMP/g118.txt" 0 --diff sum
check "lag_120"     eye_height_mv 500 0.5 eye_phase_ps 210 1 eye_lag_bits 120 0
# p and n columns: out = p - n
sum "$TMP/pn.txt" 3 0.3 0.05 210 0 pn
eye_run "$TMP/pn.txt" 0 --p sump --n SUMN
check "p_minus_n"   eye_height_mv 500 0.5 eye_width_ui 0.832 0.002 eye_phase_ps 210 1
# p and n swapped: no inversion is searched, the eye is closed. Every lag then gives
# h = -2*(A*g + B), largest at phi = 0: -100 mV, width 0.
sum "$TMP/np.txt" 3 0.3 0.05 210 0 np
eye_run "$TMP/np.txt" 0 --p sump --n sumn
check "swapped_pn_closed" eye_height_mv -100 0.5 eye_width_ui 0 0
# Data 300 ps late: the peak lands at phase 10 ps of the next bit (lag G + 1 = 4) and the
# open run 336..498 ps, 0..250 ps wraps around the UI: still 208 phases, 0.832 UI.
sum "$TMP/wrap.txt" 3 0.3 0.05 210 300 diff
eye_run "$TMP/wrap.txt" 0 --diff sum
check "wrapped_eye" eye_height_mv 500 0.5 eye_width_ui 0.832 0.002 eye_phase_ps 10 1 eye_lag_bits 4 0
# Data 100 ps late: the peak at 310 ps, the open run 136..498 ps goes on past the UI into
# 0..50 ps of the next bit (lag G + 1): 208 phases, 0.832 UI, lag G + 2 = 5 at the peak.
sum "$TMP/wrapr.txt" 3 0.3 0.05 210 100 diff
eye_run "$TMP/wrapr.txt" 0 --diff sum
check "wrapped_eye_right" eye_height_mv 500 0.5 eye_width_ui 0.832 0.002 eye_phase_ps 310 1 eye_lag_bits 5 0
# Return to zero: y = 0.3 V * a[m] * g(phi) with y held at exactly 0 V from 1 ps before to
# 1 ps after each boundary (peak at 210 ps, no ISI). h = 0 exactly at phase 0, which is not
# an opening: 249 of 250 phases, 0.996 UI; height 600 mV.
awk 'BEGIN {
        for (n = 0; n < 127; n++) b[n] = n < 7 ? 1 : (b[n-6] + b[n-7]) % 2
        print "time v(sum)"
        for (m = 0; m < 140; m++) {
            a = 2 * b[(3 + m) % 127] - 1; t = 500 * m
            printf "%.6e 0\n%.6e 0\n%.6e %.9e\n%.6e 0\n", t * 1e-12, (t + 1) * 1e-12, (t + 210) * 1e-12, 0.3 * a, (t + 499) * 1e-12
        }
    }' > "$TMP/rz.txt"
eye_run "$TMP/rz.txt" 0 --diff sum
check "zero_is_closed" eye_height_mv 600 0.5 eye_width_ui 0.996 0.002 eye_phase_ps 210 1 eye_lag_bits 5 0
# 5 ps steps: 40..450 ps, 83 of 100 phases, 0.830 UI
run "$E" --wave "$TMP/d210.txt" --diff sum --ui 500p --t0 1n --t1 66n --step 5p
check "step_5ps"    eye_height_mv 500 0.5 eye_width_ui 0.830 0.002 eye_phase_ps 210 1

run "$E" --help
if [ "$RC" -eq 0 ] && printf '%s' "$OUT" | grep -q '^usage'; then ok "help"; else fail "help" "exit $RC"; fi
eye_run "$TMP/none.txt" 0 --diff sum;             refused "missing_file"
eye_run "$TMP/pn.txt" 0 --p sump --n sumx;        refused "missing_column"
awk 'NR == 30 { $2 = "0.1.5" } { print }' "$TMP/d210.txt" > "$TMP/garbled.txt"
eye_run "$TMP/garbled.txt" 0 --diff sum;          refused "garbled_number"
run "$E" --wave "$TMP/d210.txt" --diff sum --ui 500p --t0 10n --t1 75n --step 2p
refused "window_past_data"
run "$E" --wave "$TMP/d210.txt" --diff sum --ui 500p --t0 1n --t1 60n --step 2p
refused "fewer_than_127_bits"
run "$E" --wave "$TMP/d210.txt" --diff sum --ui 500p --t0 1n --t1 66n --step 3p
refused "step_not_dividing_ui"
eye_run "$TMP/pn.txt" 0 --diff sump --p sump;     refused "diff_and_p"
