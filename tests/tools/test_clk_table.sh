#!/usr/bin/env bash
# Tests of tools/clk_table: a 1 GHz source and a ck that follows it with a known delay that steps
# from slot to slot (past one clock period, so whole periods must be kept), ckb a known lag after
# ck; unequal delays in rising and falling order; a ck that inverts (its rising edges follow the
# source's falling ones); refused inputs. Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
CT=$BIN/clk_table
need "$CT"

# wave FILE D0 D1 D2 D3 D4 [INV]: source rising at 0.2 + n ns (20 ps ramps, 0..1.8 V, 50% duty);
# ck copies it delayed by the delay of the slot in which the source edge was launched (slot k
# starts at 2.5 + 4k ns; before 2.5 ns, slot 0's delay); ckb = ck shifted by 490 ps; INV = 1
# inverts ck (and ckb with it). Rows every 1 ps to 23 ns.
wave() {
    awk -v f="$1" -v d0="$2" -v d1="$3" -v d2="$4" -v d3="$5" -v d4="$6" -v inv="${7:-0}" '
    function sq(t,   p) { if (t < 0.2e-9) return 0; p = (t - 0.2e-9) - 1e-9 * int((t - 0.2e-9) / 1e-9);
        if (p < 20e-12) return p / 20e-12; if (p < 500e-12) return 1;
        if (p < 520e-12) return 1 - (p - 500e-12) / 20e-12; return 0 }
    function dl(ts,   k) { k = int((ts - 2.5e-9) / 4e-9); if (ts < 2.5e-9) k = 0; if (k > 4) k = 4; return D[k] }
    # ck(t): the source as launched at t - d, d the delay of that launch (found by iterating)
    function ck(t,   d, i) { d = D[0]; for (i = 0; i < 3; i++) d = dl(t - d); return sq(t - d) }
    BEGIN { D[0] = d0 * 1e-12; D[1] = d1 * 1e-12; D[2] = d2 * 1e-12; D[3] = d3 * 1e-12; D[4] = d4 * 1e-12;
      print "time v(cksrc) v(ck) v(ckb)" > f;
      for (i = 0; i <= 23000; i++) { t = i * 1e-12; a = ck(t); b = ck(t - 490e-12);
        if (inv) { a = 1 - a; b = 1 - b }
        printf "%.6e %.4f %.4f %.4f\n", t, 1.8 * sq(t), 1.8 * a, 1.8 * b > f } }'
}
args=(--src "v(cksrc)" --ck "v(ck)" --ckb "v(ckb)" --vth 0.9 --slot0 2.5n --slot 4n --launch 0.71n --codes 5)
clkv() { printf '%s\n' "$OUT" | awk -v k="$1" '$1 == "clk_ps" && $2 == "=" {print $(k + 3)}'; }
# table CASE D0..D4 CKB: exit 0, each code's delay within 0.5 ps, ckb_ps within 0.5 ps
table() {
    local c=$1 k want g; shift
    if [ "$RC" -ne 0 ]; then fail "$c" "exit $RC: $ERR"; return; fi
    for k in 0 1 2 3 4; do
        want=$1; shift; g=$(clkv "$k")
        if [ -z "$g" ] || ! awk -v g="$g" -v w="$want" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(d <= 0.5) }'; then
            fail "$c" "code slot $k: '$g' ps, want $want"; return; fi
    done
    g=$(printf '%s\n' "$OUT" | awk '$1 == "ckb_ps" && $2 == "=" {print $3}')
    if [ -z "$g" ] || ! awk -v g="$g" -v w="$1" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(d <= 0.5) }'; then
        fail "$c" "ckb_ps '$g', want $1"; return; fi
    ok "$c"
}

# delays past one period, rising with the code
wave "$TMP/up.txt" 1500 1540 1580 1620 1650
run "$CT" --wave "$TMP/up.txt" "${args[@]}"
table rising_codes 1500 1540 1580 1620 1650 490
# the same delays in falling order: each slot's own value, not the worst or the first
wave "$TMP/down.txt" 1650 1620 1580 1540 1500
run "$CT" --wave "$TMP/down.txt" "${args[@]}"
table falling_codes 1650 1620 1580 1540 1500 490
# an inverting path: ck rises 500 ps after each source fall, so ck rising follows the source's
# rising edge by the delay plus half a period
wave "$TMP/inv.txt" 1500 1540 1580 1620 1650 1
run "$CT" --wave "$TMP/inv.txt" "${args[@]}"
table inverted 2000 2040 2080 2120 2150 490
# a code step larger than --max-step (300 ps) is refused: a lost pairing, never a table
wave "$TMP/jump.txt" 1500 1540 1900 1940 1980
run "$CT" --wave "$TMP/jump.txt" "${args[@]}"
refused step_too_large
# a ck edge that leaves after its slot ends (delay 3.5 ns > slot - launch) is refused
wave "$TMP/late.txt" 3300 3320 3340 3360 3380
run "$CT" --wave "$TMP/late.txt" "${args[@]}"
refused late_edge

run "$CT" --wave "$TMP/none.txt" "${args[@]}"
refused missing_file
run "$CT" --wave "$TMP/up.txt" --src "v(cksrc)" --ck "v(ckx)" --ckb "v(ckb)" --vth 0.9 --slot0 2.5n --slot 4n --launch 0.71n --codes 5
refused missing_column
awk 'NR == 1200 { $2 = "1.8O0" } { print }' "$TMP/up.txt" > "$TMP/bad.txt"
run "$CT" --wave "$TMP/bad.txt" "${args[@]}"
refused garbled_number
# six slots do not fit in 23 ns
run "$CT" --wave "$TMP/up.txt" --src "v(cksrc)" --ck "v(ck)" --ckb "v(ckb)" --vth 0.9 --slot0 2.5n --slot 4n --launch 0.71n --codes 6
refused past_the_end
