#!/usr/bin/env bash
# Tests of tools/prbs_compare on demux words written here: a word clock of period T = 4 ns
# (high 0.8 ns, 50 ps edges, rising at k*T from k = 1), eight word outputs w0..w7 (0 / 1.8 V)
# that change at k*T + 2.4 ns, word k holding stream bits 8k..8k+7 (w0 the oldest) of the
# PRBS7 started at phase P0. Sampled 2 ns after each edge: the rising edge at k*T reads
# word k, the falling edge at k*T + 0.8 ns reads word k + 1. With 24 words and 2 skipped,
# both compare 21 words, 168 bits; rising starts at word 3 (lag 24 from P0), falling at
# word 4 (lag 32). Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
C=$BIN/prbs_compare
need "$C"

# words FILE P0 "k:i ..." [plain|v] [SLIP]: word file, flipping bit i of word k for each k:i;
# column names v(x) unless "plain"; from word SLIP on, every bit one later in the PRBS (a bit
# lost). Rows only at the edges (uneven time steps).
words() {
    awk -v P0="$2" -v flips="$3" -v plain="${4:-}" -v slip="${5:-}" '
        function emit(t,   k, m, c, w, i, bit) {
            k = int(t / T); m = t - k * T
            c = (k >= 1 && m >= 25 && m <= 775) ? 1.8 : 0
            w = int((t + T - 2425) / T)
            printf "%.6e %.4f", t * 1e-12, c
            for (i = 0; i < 8; i++) {
                bit = b[(P0 + 8 * w + i + (slip != "" && w >= slip + 0 ? 1 : 0)) % 127]
                if ((w ":" i) in fl) bit = 1 - bit
                printf " %.4f", bit * 1.8
            }
            print ""
        }
        BEGIN {
            T = 4000; N = 24
            for (n = 0; n < 127; n++) b[n] = n < 7 ? 1 : (b[n-6] + b[n-7]) % 2
            nf = split(flips, F, " "); for (q = 1; q <= nf; q++) fl[F[q]] = 1
            if (plain == "plain") { printf "time ck125"; for (i = 0; i < 8; i++) printf " w%d", i }
            else { printf "time v(ck125)"; for (i = 0; i < 8; i++) printf " v(w%d)", i }
            print ""
            emit(0)
            for (k = 0; k < N; k++) {
                if (k >= 1) { emit(k*T - 25); emit(k*T + 25); emit(k*T + 775); emit(k*T + 825) }
                emit(k*T + 2375); emit(k*T + 2425)
            }
            emit(N*T - 100)
        }' > "$1"
}
W="w0 w1 w2 w3 w4 w5 w6 w7"
cmp_run() {  # cmp_run FILE EDGE PHASE [more options]
    local f=$1 e=$2 p=$3; shift 3
    run "$C" --wave "$f" --clock CK125 --edge "$e" --threshold 0.9 --delay 2n --words "$W" --skip 2 --phase "$p" "$@"
}

words "$TMP/clean17.txt" 17 ""
cmp_run "$TMP/clean17.txt" rise 17; check "rise_clean"  bits_compared 168 0 bit_errors 0 0 prbs_lag 24 0
cmp_run "$TMP/clean17.txt" fall 17; check "fall_clean"  bits_compared 168 0 bit_errors 0 0 prbs_lag 32 0
# lag counted from the phase given: 17 + 24 = 41 from phase 0; P0 = 110: (110 + 24) mod 127 = 7
cmp_run "$TMP/clean17.txt" rise 0;  check "lag_41"      bit_errors 0 0 prbs_lag 41 0
words "$TMP/clean110.txt" 110 ""
cmp_run "$TMP/clean110.txt" rise 0; check "lag_7"       bit_errors 0 0 prbs_lag 7 0
# crossing time interpolated between rows: the words change on 2375..2425 ps after each
# rising crossing, so a delay of 2390 ps still reads word k (lag 24), 2410 ps reads k + 1
# (lag 32); a crossing taken at a row (25 ps off) would give the other word.
run "$C" --wave "$TMP/clean17.txt" --clock ck125 --edge rise --threshold 0.9 --delay 2.39n --words "$W" --skip 2 --phase 17
check "delay_2390ps" bit_errors 0 0 prbs_lag 24 0
run "$C" --wave "$TMP/clean17.txt" --clock ck125 --edge rise --threshold 0.9 --delay 2.41n --words "$W" --skip 2 --phase 17
check "delay_2410ps" bit_errors 0 0 prbs_lag 32 0
# three planted errors in compared words; one in a skipped word (word 2) does not count
words "$TMP/three.txt" 17 "5:0 10:7 15:3 2:4"
cmp_run "$TMP/three.txt" rise 17;   check "three_errors" bits_compared 168 0 bit_errors 3 0 prbs_lag 24 0
# the same words through the falling edge: the compared words are 4..24, still 3 errors
cmp_run "$TMP/three.txt" fall 17;   check "three_errors_fall" bit_errors 3 0 prbs_lag 32 0
# column names without v(), given with v() and in upper case
words "$TMP/plain.txt" 17 "" plain
run "$C" --wave "$TMP/plain.txt" --clock "v(ck125)" --edge rise --threshold 0.9 --delay 2n \
    --words "V(W0),V(W1),V(W2),V(W3),V(W4),V(W5),V(W6),V(W7)" --skip 2 --phase 17
check "column_spelling" bits_compared 168 0 bit_errors 0 0 prbs_lag 24 0
# word order reversed (w7 taken as the oldest): nothing aligns
run "$C" --wave "$TMP/clean17.txt" --clock ck125 --edge rise --threshold 0.9 --delay 2n \
    --words "w7 w6 w5 w4 w3 w2 w1 w0" --skip 2 --phase 17
refused "reversed_words"
# 10 % gate: 16 errors in 168 bits (9.5 %) are counted, 17 (10.1 %) mean nothing aligns
f16=""; for i in $(seq 0 15); do f16="$f16 $((3 + i)):$((i % 8))"; done
words "$TMP/e16.txt" 17 "$f16"
cmp_run "$TMP/e16.txt" rise 17;     check "errors_16_of_168" bit_errors 16 0 prbs_lag 24 0
words "$TMP/e17.txt" 17 "$f16 19:0"
cmp_run "$TMP/e17.txt" rise 17;     refused "errors_17_of_168"
# fewer than 127 bits: skipping 8 leaves 15 words, 120 bits
run "$C" --wave "$TMP/clean17.txt" --clock ck125 --edge rise --threshold 0.9 --delay 2n --words "$W" --skip 8
refused "too_few_bits"

run "$C" --help
if [ "$RC" -eq 0 ] && printf '%s' "$OUT" | grep -q '^usage'; then ok "help"; else fail "help" "exit $RC"; fi
cmp_run "$TMP/none.txt" rise 17;    refused "missing_file"
run "$C" --wave "$TMP/clean17.txt" --clock ck125 --edge rise --threshold 0.9 --delay 2n \
    --words "w0 w1 w2 w3 w4 w5 w6 w8" --skip 2
refused "missing_column"
awk 'NR == 40 { $5 = "1.8O" } { print }' "$TMP/clean17.txt" > "$TMP/garbled.txt"
cmp_run "$TMP/garbled.txt" rise 17; refused "garbled_number"
awk 'NR == 40 { $NF = "" } { print }' "$TMP/clean17.txt" > "$TMP/short.txt"
cmp_run "$TMP/short.txt" rise 17;   refused "short_row"
head -2 "$TMP/clean17.txt" > "$TMP/onerow.txt"
cmp_run "$TMP/onerow.txt" rise 17;  refused "one_row"
cmp_run "$TMP/clean17.txt" both 17; refused "bad_edge"
run "$C" --wave "$TMP/clean17.txt" --clock ck125 --edge rise --threshold 0.9 --words "$W"
refused "missing_delay"

# --count and the step windows. Rising edges: after 2 skipped words, word k is read at
# k*T + 2 ns (k = 3..23, the last at 94 ns; data to 95.9 ns). --count 16 compares words 3..18
# (the last at 74 ns): 128 bits, lag 24, whatever follows. Windows [75n, 83n) hold words 19 and
# 20 (16 bits), [83n, 95.9n) words 21..23 (24 bits), [79n, 83n) word 20 alone.
SW="--count 16 --step sa:75n:83n --step sb:83n:95.9n"
cmp_run "$TMP/clean17.txt" rise 17 --count 16
check "count_16" bits_compared 128 0 bit_errors 0 0 prbs_lag 24 0
# planted errors after the counted words: none in the 128, each in its window
words "$TMP/late.txt" 17 "20:3 22:0 22:5 23:7"
cmp_run "$TMP/late.txt" rise 17 --count 16
check "count_leaves_later_out" bits_compared 128 0 bit_errors 0 0 prbs_lag 24 0
cmp_run "$TMP/late.txt" rise 17 $SW
check "step_windows" bit_errors 0 0 sa_bits_compared 16 0 sa_bit_errors 1 0 sb_bits_compared 24 0 \
    sb_bit_errors 3 0 step_bits_compared 40 0 step_bit_errors 4 0
# a --window is printed and left out of the step sums
cmp_run "$TMP/late.txt" rise 17 --count 16 --step sa:75n:83n --window pb:83n:95.9n
check "window_not_summed" pb_bits_compared 24 0 pb_bit_errors 3 0 step_bits_compared 16 0 step_bit_errors 1 0
# a word read between the compared ones and a window (word 19) is in no figure
words "$TMP/gap.txt" 17 "19:2 20:6"
cmp_run "$TMP/gap.txt" rise 17 --count 16 --step sa:79n:83n
check "gap_not_counted" bit_errors 0 0 sa_bits_compared 8 0 sa_bit_errors 1 0 step_bit_errors 1 0
# errors in the compared words stay there, not in a window
words "$TMP/early.txt" 17 "10:1 12:2"
cmp_run "$TMP/early.txt" rise 17 $SW
check "errors_stay_in_compared" bit_errors 2 0 step_bit_errors 0 0
# a bit lost after the compared words (from word 20 on): the windows keep the first lag, so the
# stream one bit late reads as errors, never as a new alignment: words 20..23 hold bits
# 177..208 of the PRBS7 from phase 0, and 17 of those 32 differ from the bit after them
words "$TMP/slip.txt" 17 "" v 20
cmp_run "$TMP/slip.txt" rise 17 --count 16 --step sa:79n:95.9n
check "slip_is_errors" bit_errors 0 0 sa_bits_compared 32 0 sa_bit_errors 17 0
# refused: a window before the last compared word; past the data; holding no word; two that
# overlap; a window without --count; more words asked than read; a garbled or reserved window
cmp_run "$TMP/clean17.txt" rise 17 --count 16 --step sa:70n:83n;                 refused "window_before_compared"
cmp_run "$TMP/clean17.txt" rise 17 --count 16 --step sa:75n:99n;                 refused "window_past_data"
cmp_run "$TMP/clean17.txt" rise 17 --count 16 --step sa:75n:77n;                 refused "window_empty"
cmp_run "$TMP/clean17.txt" rise 17 --count 16 --step sa:75n:85n --step sb:83n:95n; refused "windows_overlap"
cmp_run "$TMP/clean17.txt" rise 17 --step sa:75n:83n;                            refused "window_without_count"
cmp_run "$TMP/clean17.txt" rise 17 --count 22;                                   refused "count_past_data"
cmp_run "$TMP/clean17.txt" rise 17 --count 16 --step sa:75n;                     refused "window_spec"
cmp_run "$TMP/clean17.txt" rise 17 --count 16 --step step:75n:83n;               refused "window_name_step"
cmp_run "$TMP/clean17.txt" rise 17 --count 16 --step sa:75n:83n --window sa:83n:95n; refused "window_name_twice"

# --lag L: the lag given (found by an earlier run of the same stream), not searched. Rising edges,
# 2 words skipped: the stream's bit j is sent bit 17 + 24 + j, so lag 24. Without --count only the
# windows are compared and printed: [0, 75n) holds words 3..18 (128 bits), then the windows above.
cmp_run "$TMP/late.txt" rise 17 --lag 24 --window lead:0:75n --step sa:75n:83n --step sb:83n:95.9n
check "lag_given_windows" lead_bits_compared 128 0 lead_bit_errors 0 0 sa_bits_compared 16 0 sa_bit_errors 1 0 \
    sb_bits_compared 24 0 sb_bit_errors 3 0 step_bits_compared 40 0 step_bit_errors 4 0
if printf '%s\n' "$OUT" | grep -qE '^(bits_compared|bit_errors|prbs_lag) '; then
    fail "lag_windows_alone" "figures of compared words printed without --count: $OUT"; else ok "lag_windows_alone"; fi
# one bit off (25): every bit compared with the next one sent; in bits 41..168 of the PRBS7 that is
# each place where the sequence changes (counted here from the PRBS itself), far above 10 %, and
# printed all the same (the lag is not searched and no gate applies)
n25=$(awk 'BEGIN { for (n = 0; n < 127; n++) b[n] = n < 7 ? 1 : (b[n-6] + b[n-7]) % 2
                   for (j = 0; j < 128; j++) e += b[(41 + j) % 127] != b[(42 + j) % 127]; print e }')
cmp_run "$TMP/clean17.txt" rise 17 --lag 25 --window lead:0:75n
check "lag_given_one_late" lead_bits_compared 128 0 lead_bit_errors "$n25" 0
cmp_run "$TMP/clean17.txt" rise 17 --lag 25 --count 16
check "lag_given_count" bits_compared 128 0 bit_errors "$n25" 0 prbs_lag 25 0
# with --count: the words at the given lag, however few (16 bits), planted errors counted
cmp_run "$TMP/three.txt" rise 17 --lag 24 --count 2
check "lag_given_few_words" bits_compared 16 0 bit_errors 0 0 prbs_lag 24 0
cmp_run "$TMP/three.txt" rise 17 --lag 24 --count 16 --step sa:75n:83n
check "lag_given_count_errors" bits_compared 128 0 bit_errors 3 0 prbs_lag 24 0 sa_bit_errors 0 0
# the lag counts from the first word after the skipped ones: skipping 3 moves it by 8 bits
run "$C" --wave "$TMP/clean17.txt" --clock ck125 --edge rise --threshold 0.9 --delay 2n --words "$W" --skip 3 --phase 17 \
    --lag 32 --window lead:0:75n
check "lag_after_skip" lead_bits_compared 120 0 lead_bit_errors 0 0
# refused: a lag out of 0..126 or garbled; --lag with nothing to compare
cmp_run "$TMP/clean17.txt" rise 17 --lag 127 --window lead:0:75n;   refused "lag_127"
cmp_run "$TMP/clean17.txt" rise 17 --lag -1 --window lead:0:75n;    refused "lag_negative"
cmp_run "$TMP/clean17.txt" rise 17 --lag x24 --window lead:0:75n;   refused "lag_garbled"
cmp_run "$TMP/clean17.txt" rise 17 --lag 24;                        refused "lag_nothing_compared"
