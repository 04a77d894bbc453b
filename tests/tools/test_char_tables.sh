#!/usr/bin/env bash
# Tests of tools/char_tables: a gain table of known ratios (a negative code's sign, a factor of 2
# at +15), a column in order, the code nearest a target with unequal distances on both sides, a
# linear fill between measured codes, and refused tables. Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
CT=$BIN/char_tables
need "$CT"

# k-th value (0 first) of the first output line
nth() { printf '%s\n' "$OUT" | awk -v k="$1" 'NR == 1 {print $(k + 1)}'; }
# expect CASE K WANT TOL ...: exit 0 and each K-th value within TOL of WANT
expect() {
    local c=$1; shift
    if [ "$RC" -ne 0 ]; then fail "$c" "exit $RC: $ERR"; return; fi
    while [ $# -ge 3 ]; do
        local g; g=$(nth "$1")
        if [ -z "$g" ] || ! awk -v g="$g" -v w="$2" -v t="$3" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(d <= t) }'; then
            fail "$c" "value $1 = '$g', want $2 +/- $3"; return; fi
        shift 3
    done
    ok "$c"
}

# gain(k) = 0.036 k, except 0.072 x 15 at +15: ratios k/30 below +15, 1 at +15
awk 'BEGIN { for (k = -15; k <= 15; k++) printf "%d %.6f\n", k, (k == 15 ? 1.08 : 0.036 * k) }' > "$TMP/g.txt"
run "$CT" gain "$TMP/g.txt"
expect gain_ratio 0 -0.5 1e-5 15 0 1e-9 29 0.46667 1e-5 30 1 1e-9
if printf '%s\n' "$OUT" | grep -q '^# G(+15) = 1.08$'; then ok gain_g15; else fail gain_g15 "$OUT"; fi
awk 'BEGIN { for (k = -15; k <= 14; k++) printf "%d 0.1\n", k }' > "$TMP/g30.txt"
run "$CT" gain "$TMP/g30.txt"
refused gain_30_codes
awk 'BEGIN { for (k = -15; k <= 15; k++) printf "%d %.3f\n", (k == 3 ? 4 : k), k }' > "$TMP/gorder.txt"
run "$CT" gain "$TMP/gorder.txt"
refused gain_code_out_of_order
awk 'BEGIN { for (k = -15; k <= 15; k++) printf "%d %.3f\n", k, (k == 15 ? 0 : k) }' > "$TMP/gzero.txt"
run "$CT" gain "$TMP/gzero.txt"
refused gain_zero_at_15

printf '# ld delay_ps rise fall\n0 364.1 366 362\n1 480.5 482 479\n2 512.0 514 510\n3 530 531 529\n' > "$TMP/d.txt"
run "$CT" column "$TMP/d.txt" 4 2
expect column 0 364.1 1e-9 1 480.5 1e-9 3 530 1e-9
run "$CT" column "$TMP/d.txt" 5 2
refused column_count
# nearest 500: 480.5 is 19.5 away, 512 is 12 away: code 2; nearest 494: code 1 (13.5 against 18)
run "$CT" nearest "$TMP/d.txt" 500
expect nearest_above 0 2 0
run "$CT" nearest "$TMP/d.txt" 494
expect nearest_below 0 1 0
sed 's/^2 512.0/2 5l2.0/' "$TMP/d.txt" > "$TMP/dbad.txt"
run "$CT" nearest "$TMP/dbad.txt" 500
refused nearest_garbled

# measured at 0, 16, 31: 1000, 1512, 2000 -> code 8: 1256, code 24: 1512 + 488*8/15 = 1772.27
run "$CT" interp "0 16 31" "1000 1512 2000" 32
expect interp 0 1000 1e-9 8 1256 0.01 16 1512 0.01 24 1772.27 0.01 31 2000 0.01
# falling values: the fill follows them down
run "$CT" interp "0 16 31" "2000 1488 1000" 32
expect interp_falling 8 1744 0.01 24 1227.73 0.01
run "$CT" interp "0 16 30" "1000 1512 2000" 32
refused interp_last_code
run "$CT" interp "0 16 31" "1000 1512" 32
refused interp_counts
run "$CT" interp "0 20 16 31" "1 2 3 4" 32
refused interp_order
run "$CT" gain "$TMP/none.txt"
refused missing_file
# a value that rounds to zero prints as 0, not -0; a negative value keeps its sign
printf '0 -0.00001\n1 -0.5\n' > "$TMP/z.txt"
run "$CT" column "$TMP/z.txt" 2 2
if [ "$RC" -eq 0 ] && [ "$OUT" = "0.0000 -0.5000" ]; then ok no_negative_zero; else fail no_negative_zero "exit $RC, '$OUT'"; fi
