#!/usr/bin/env bash
# Tests of tools/margin on summing-node and clock waveforms written here, of known margin.
# Bit m of the stream (PRBS7 from phase G = 3, a = +1 for '1', -1 for '0') occupies
# [m*UI, (m+1)*UI), UI = 500 ps, and within it
#   y = A * a[m] * g(phi) + B * a[m-1] + Off,   g = phi/250 ps up to 250 ps, then down to 0
#   at 499.5 ps (rows at 0, 250 and 499.5 ps only), A = 0.3 V, B = 0.05 V (ISI).
# Clocks 0 / 1.8 V, 40 ps edges, threshold 0.9 V: ck rises (50%) at phase PE - AP of each even
# bit and falls 560 ps later (a 56% duty); ckb rises at phase PO - AP of each odd bit and falls
# 480 ps later. With the aperture AP = 30 ps the slicers decide at phase PE (even bits) and PO
# (odd bits). At PE = 200 ps, PO = 100 ps (g = 0.8, 0.4) and Off = +20 mV:
#   even: '1' lowest 0.24 - 0.05 + 0.02 = 210 mV, '0' 0.24 - 0.05 - 0.02 = 170 mV
#   odd:  '1' lowest 0.12 - 0.05 + 0.02 =  90 mV, '0' 0.12 - 0.05 - 0.02 =  50 mV
# so margin_one 90, margin_zero 50, eye_margin 50, even 170, odd 50. Wrong readings give other
# answers: no aperture (phases 170/70) 14 mV; the aperture subtracted (140/40) < 0; ck's
# falling edge for the odd bits (phase 260, g = 0.96) 170 mV; ckb's falling edge for the even
# bits (phase 80) < 50 mV; a factor of 2 100 or 25 mV.
# Window t0 = 1 ns, t1 = 66 ns: 130 instants, the first in bit 2, so the lag is G + 2 - P = 5
# for P = 0. Sample phases are counted from t0 (bit 2's start): 200 and 100 ps in the UI, 200
# and 600 ps in a fold of two UI.
# Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
M=$BIN/margin
need "$M"

# wav FILE PE PO OFF [FLIP [STYLE]]: STYLE pn (default: v(sump), v(sumn) around 1.35 V) or diff
# (one column v(sum)); FLIP: a bit whose A term is negated (its sample on the wrong side).
wav() {
    awk -v PE="$2" -v PO="$3" -v Off="$4" -v flip="${5:--1}" -v style="${6:-pn}" '
        function ckv(t, r, f) {  # clock level at t: rises at r, falls at f (50% points), period 1000
            t = t - 1000 * int(t / 1000)
            return lvl(t, r, f) + lvl(t + 1000, r, f) + lvl(t - 1000, r, f)
        }
        function lvl(t, r, f,   u) {  # one pulse, 40 ps linear edges
            if (t <= r - 20 || t >= f + 20) return 0
            if (t < r + 20) return 1.8 * (t - r + 20) / 40
            if (t > f - 20) return 1.8 * (f + 20 - t) / 40
            return 1.8
        }
        function row(t, y,   ck, ckb) {
            ck = ckv(t, rE, rE + 560); ckb = ckv(t, rO, rO + 480)
            if (style == "diff") printf "%.6e %.9e %.4f %.4f\n", t * 1e-12, y, ck, ckb
            else printf "%.6e %.9e %.9e %.4f %.4f\n", t * 1e-12, 1.35 + y / 2, 1.35 - y / 2, ck, ckb
        }
        BEGIN {
            A = 0.3; B = 0.05; AP = 30
            rE = PE - AP; rO = 500 + PO - AP   # 50% rising points within a 1 ns period
            for (n = 0; n < 127; n++) b[n] = n < 7 ? 1 : (b[n-6] + b[n-7]) % 2
            if (style == "diff") print "time v(sum) v(xlane.ck) v(xlane.ckb)"
            else print "time v(sump) v(sumn) v(xlane.ck) v(xlane.ckb)"
            prev = 2 * b[(3 + 126) % 127] - 1
            for (m = 0; m < 140; m++) {
                a = 2 * b[(3 + m) % 127] - 1; s = (m == flip) ? -1 : 1; t0 = 500 * m
                # rows at the data points and at every clock corner inside this bit
                n = 0
                T[n++] = t0; T[n++] = t0 + 250; T[n++] = t0 + 499.5
                for (q = -1; q <= 1; q++) {
                    base = 1000 * (int(t0 / 1000) + q)
                    split((rE-20) " " (rE+20) " " (rE+540) " " (rE+580) " " (rO-20) " " (rO+20) " " (rO+460) " " (rO+500), C, " ")
                    for (c = 1; c <= 8; c++) { x = base + C[c]; if (x > t0 && x < t0 + 500 && x != t0 + 250 && x != t0 + 499.5) T[n++] = x }
                }
                for (i = 1; i < n; i++)  # insertion sort (mawk has no asort)
                    for (j = i; j > 0 && T[j-1] > T[j]; j--) { x = T[j]; T[j] = T[j-1]; T[j-1] = x }
                for (i = 0; i < n; i++) {
                    t = T[i]; phi = t - t0
                    g = phi <= 250 ? phi / 250 : (phi >= 499.5 ? 0 : (499.5 - phi) / 249.5)
                    row(t, s * A * a * g + B * prev + Off)
                }
                delete T
                prev = a
            }
        }' > "$1"
}
m_run() {  # [T1=t1] m_run FILE PHASE [options]; t1 66n unless T1 is set
    local f=$1 p=$2; shift 2
    run "$M" --wave "$f" --ck "v(xlane.ck)" --ckb "v(xlane.ckb)" --clock-threshold 0.9 --aperture 30p \
        --ui 500p --t0 1n --t1 "${T1:-66n}" --phase "$p" "$@"
}
P="--p v(sump) --n v(sumn)"

wav "$TMP/odd_low.txt" 200 100 0.02
m_run "$TMP/odd_low.txt" 0 $P
check "zero_side_lower" eye_margin_mv 50 0.5 margin_one_mv 90 0.5 margin_zero_mv 50 0.5 \
    margin_even_mv 170 0.5 margin_odd_mv 50 0.5 margin_samples 130 0 margin_lag_bits 5 0 \
    sample_phase_even_ps 200 0.5 sample_phase_odd_ps 100 0.5 sample_fold_even_ps 200 0.5 sample_fold_odd_ps 600 0.5
# the offset the other way: the '1' side is the lower one, same margin
wav "$TMP/odd_low_neg.txt" 200 100 -0.02
m_run "$TMP/odd_low_neg.txt" 0 $P
check "one_side_lower" eye_margin_mv 50 0.5 margin_one_mv 50 0.5 margin_zero_mv 90 0.5 \
    margin_even_mv 170 0.5 margin_odd_mv 50 0.5
# even and odd exchanged: the even samples (g = 0.4) bind
wav "$TMP/even_low.txt" 100 200 0.02
m_run "$TMP/even_low.txt" 0 $P
check "even_lower" eye_margin_mv 50 0.5 margin_even_mv 50 0.5 margin_odd_mv 170 0.5 \
    sample_phase_even_ps 100 0.5 sample_phase_odd_ps 200 0.5 sample_fold_even_ps 100 0.5 sample_fold_odd_ps 700 0.5
# the transmitter's phase given: lag counted from it
m_run "$TMP/odd_low.txt" 3 $P
check "phase_given" eye_margin_mv 50 0.5 margin_lag_bits 2 0
# one differential column
wav "$TMP/diff.txt" 200 100 0.02 -1 diff
m_run "$TMP/diff.txt" 0 --diff "V(SUM)"
check "diff_column" eye_margin_mv 50 0.5 margin_lag_bits 5 0
# p and n swapped: no inversion is searched, every lag puts bits on the wrong side
m_run "$TMP/odd_low.txt" 0 --p "v(sumn)" --n "v(sump)"
if [ "$RC" -eq 0 ] && awk -v o="$OUT" 'BEGIN { n = split(o, L, "\n"); for (i = 1; i <= n; i++) if (L[i] ~ /^eye_margin_mv = /) { split(L[i], F, " "); exit !(F[3] < 0) } exit 1 }'
then ok "swapped_pn_negative"; else fail "swapped_pn_negative" "exit $RC: $OUT"; fi
# odd bit 51 on the wrong side (B = 0.05, Off = 0.02 kept): its distance from 0 on its own side
# is a*y = -0.12 + 0.05*a*prev + 0.02*a; bits 50, 51 of the stream are b[53], b[54] = 1, 0:
# a = -1, prev = +1, so -0.12 - 0.05 - 0.02 = -190 mV, on a '0'. A wrong lag mislabels even
# samples (-0.24 - ...), so the right lag is still kept.
wav "$TMP/flip.txt" 200 100 0.02 51
m_run "$TMP/flip.txt" 0 $P
check "bit_on_wrong_side" eye_margin_mv -190 0.5 margin_zero_mv -190 0.5 margin_one_mv 90 0.5 margin_lag_bits 5 0
# aperture read as given: 0 ps moves the instants 30 ps earlier (170/70 ps: 14 mV)
run "$M" --wave "$TMP/odd_low.txt" $P --ck "v(xlane.ck)" --ckb "v(xlane.ckb)" --clock-threshold 0.9 --aperture 0 --ui 500p --t0 1n --t1 66n
check "no_aperture_other_answer" eye_margin_mv 14 0.5 sample_phase_odd_ps 70 0.5

run "$M" --help
if [ "$RC" -eq 0 ] && printf '%s' "$OUT" | grep -q '^usage'; then ok "help"; else fail "help" "exit $RC"; fi
m_run "$TMP/none.txt" 0 $P;                          refused "missing_file"
run "$M" --wave "$TMP/odd_low.txt" $P --ck "v(xlane.ck)" --ckb "v(ckbx)" --clock-threshold 0.9 --aperture 30p --ui 500p --t0 1n --t1 66n
refused "missing_column"
awk 'NR == 300 { $2 = "1.3.5" } { print }' "$TMP/odd_low.txt" > "$TMP/garbled.txt"
m_run "$TMP/garbled.txt" 0 $P;                       refused "garbled_number"
awk 'NR == 300 { NF = NF - 1 } { print }' "$TMP/odd_low.txt" > "$TMP/short_row.txt"
m_run "$TMP/short_row.txt" 0 $P;                     refused "short_row"
# ckb stops (held low) from 30 ns: the clocks no longer alternate
awk 'NR > 1 && $1 > 30e-9 { $5 = "0.0000" } { print }' "$TMP/odd_low.txt" > "$TMP/ckb_stops.txt"
m_run "$TMP/ckb_stops.txt" 0 $P;                     refused "ckb_stops"
run "$M" --wave "$TMP/odd_low.txt" $P --ck "v(xlane.ck)" --ckb "v(xlane.ck)" --clock-threshold 0.9 --aperture 30p --ui 500p --t0 1n --t1 66n
refused "same_clock_twice"
T1=60n m_run "$TMP/odd_low.txt" 0 $P;               refused "fewer_than_127_instants"
T1=75n m_run "$TMP/odd_low.txt" 0 $P;               refused "t1_past_data"
run "$M" --wave "$TMP/odd_low.txt" $P --ck "v(xlane.ck)" --ckb "v(xlane.ckb)" --aperture 30p --ui 500p --t0 1n --t1 66n
refused "no_clock_threshold"
m_run "$TMP/odd_low.txt" 0 $P --diff sump;           refused "diff_and_p"
# Windows after t1, at the lag found in [t0, t1). A bit's distance is g*A + 0.05*a*prev + 0.02*a
# (g*A = 0.24 even, 0.12 odd). [66n, 68n) holds the instants at 66.2, 66.6, 67.2 and 67.6 ns,
# bits 132-135, all '0' after a '0': 270, 150, 270, 150 mV, margin 150 mV; [68n, 69.9n)
# holds bits 136-139, '0' (after a '0'), '1', '0', '0': 270, 90, 170, 150 mV, margin 90 mV. With
# odd bit 137 on the wrong side: -0.12 - 0.05 + 0.02 = -150 mV there, the other window and the
# main figures unchanged.
m_run "$TMP/odd_low.txt" 0 $P --window wa:66n:68n --window wb:68n:69.9n
check "windows" eye_margin_mv 50 0.5 margin_samples 130 0 margin_lag_bits 5 0 wa_margin_mv 150 0.5 \
    wa_margin_samples 4 0 wb_margin_mv 90 0.5 wb_margin_samples 4 0 sample_phase_odd_ps 100 0.5
m_run "$TMP/odd_low.txt" 0 $P --window wb:68n:69.9n --window wa:66n:68n
check "windows_other_order" wa_margin_mv 150 0.5 wb_margin_mv 90 0.5
wav "$TMP/flip137.txt" 200 100 0.02 137
m_run "$TMP/flip137.txt" 0 $P --window wa:66n:68n --window wb:68n:69.9n
check "window_bit_wrong_side" eye_margin_mv 50 0.5 margin_lag_bits 5 0 wa_margin_mv 150 0.5 wb_margin_mv -150 0.5
m_run "$TMP/odd_low.txt" 0 $P --window wa:60n:68n;                      refused "window_before_t1"
m_run "$TMP/odd_low.txt" 0 $P --window wa:66n:75n;                      refused "window_past_data"
m_run "$TMP/odd_low.txt" 0 $P --window wa:69.7n:69.9n;                  refused "window_empty"
m_run "$TMP/odd_low.txt" 0 $P --window wa:66n:68.5n --window wb:68n:69.9n; refused "windows_overlap"
m_run "$TMP/odd_low.txt" 0 $P --window wa:66n:67n --window wa:68n:69n;  refused "window_name_twice"
m_run "$TMP/odd_low.txt" 0 $P --window wa:66n;                          refused "window_spec"

# --lag L: the lag given, not searched (an earlier run of the same deck found it). [t0, t1) then
# needs one instant: [1n, 6n) holds 10 (bits 2-11). At the right lag (5) the windows read as above;
# one bit later (6) bit 136 ('0' after '0', even: -0.24 - 0.05 + 0.02 = -270 mV) is taken for a '1'
# and bit 137 ('1', odd: +90 mV) for a '0', so wb's margin is -270 mV; wa's bits 132-136 are all '0',
# so it reads 150 mV at both lags.
T1=6n m_run "$TMP/odd_low.txt" 0 $P --lag 5 --window wa:66n:68n --window wb:68n:69.9n
check "lag_given_windows" margin_samples 10 0 margin_lag_bits 5 0 wa_margin_mv 150 0.5 wa_margin_samples 4 0 \
    wb_margin_mv 90 0.5 wb_margin_samples 4 0
T1=6n m_run "$TMP/odd_low.txt" 0 $P --lag 6 --window wa:66n:68n --window wb:68n:69.9n
check "lag_given_one_late" margin_lag_bits 6 0 wa_margin_mv 150 0.5 wb_margin_mv -270 0.5
# over [t0, t1) too the given lag is kept, never searched: the right one gives the found figures,
# a wrong one puts bits on the wrong side
m_run "$TMP/odd_low.txt" 0 $P --lag 5
check "lag_given_main" eye_margin_mv 50 0.5 margin_one_mv 90 0.5 margin_zero_mv 50 0.5 margin_samples 130 0 margin_lag_bits 5 0
m_run "$TMP/odd_low.txt" 0 $P --lag 6
if [ "$RC" -eq 0 ] && printf '%s\n' "$OUT" | awk '$1 == "eye_margin_mv" { f = ($3 < 0) } $1 == "margin_lag_bits" { l = $3 } END { exit !(f && l == 6) }'
then ok "lag_given_not_searched"; else fail "lag_given_not_searched" "want a negative eye_margin_mv at lag 6: $OUT $ERR"; fi
# refused: a lag out of 0..126 or garbled; no instant in [t0, t1) even with a given lag
m_run "$TMP/odd_low.txt" 0 $P --lag 127;          refused "lag_127"
m_run "$TMP/odd_low.txt" 0 $P --lag -1;           refused "lag_negative"
m_run "$TMP/odd_low.txt" 0 $P --lag five;         refused "lag_garbled"
T1=1.05n m_run "$TMP/odd_low.txt" 0 $P --lag 5;   refused "lag_no_instant"
