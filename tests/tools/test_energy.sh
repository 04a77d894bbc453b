#!/usr/bin/env bash
# Tests of tools/energy: constant, stepped and real ngspice supply currents of known mean,
# two supplies given in both orders, the sign of ngspice's source current, and refused
# inputs. Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
EN=$BIN/energy
need "$EN"

# i(vtx) = -2 mA throughout; i(vrx) = -1 mA to 10 ns, ramping to -3 mA by 10.1 ns, then
# -3 mA; rows at uneven times. i(vbad) = +1 mA (a source taking power in).
cat > "$TMP/cur.txt" <<'WAVE'
time i(vtx) i(vrx) i(vbad)
0.0e+00 -2.0e-03 -1.0e-03 1.0e-03
3.7e-09 -2.0e-03 -1.0e-03 1.0e-03
1.0e-08 -2.0e-03 -1.0e-03 1.0e-03
1.01e-08 -2.0e-03 -3.0e-03 1.0e-03
1.9e-08 -2.0e-03 -3.0e-03 1.0e-03
2.0e-08 -2.0e-03 -3.0e-03 1.0e-03
WAVE
# vtx alone, 1.8 V, [1 ns, 9 ns]: 3.6 mW / 2 Gb/s = 1.8 pJ/bit
run "$EN" --wave "$TMP/cur.txt" --supply vdd_tx="i(vtx)":1.8 --t0 1n --t1 9n --rate 2e9
check "constant_current" energy_pj_per_bit 1.8 0.0005 share_vdd_tx_pj_per_bit 1.8 0.0005
run "$EN" --wave "$TMP/cur.txt" --supply vdd_tx="i(vtx)":1.8 --t0 1n --t1 9n --rate 1g
check "rate_1g"          energy_pj_per_bit 3.6 0.0005
# vrx over [5 ns, 15 ns]: -(5*1 + 0.1*2 + 4.9*3) mA*ns = -19.9 mA*ns over 10 ns,
# mean -1.99 mA; at 1.71 V: 3.4029 mW, 1.70145 pJ/bit
run "$EN" --wave "$TMP/cur.txt" --supply vdd_rx="i(vrx)":1.71 --t0 5n --t1 15n --rate 2e9
check "step_in_window"   energy_pj_per_bit 1.70145 0.0005
# both, in both orders: tx 1.8 V -2 mA = 1.8 pJ; rx 1.71 V over [5n, 15n] = 1.70145 pJ
run "$EN" --wave "$TMP/cur.txt" --supply vdd_tx="i(vtx)":1.8 --supply vdd_rx="i(vrx)":1.71 --t0 5n --t1 15n --rate 2e9
check "two_supplies_tx_first" energy_pj_per_bit 3.50145 0.0005 share_vdd_tx_pj_per_bit 1.8 0.0005 share_vdd_rx_pj_per_bit 1.70145 0.0005
run "$EN" --wave "$TMP/cur.txt" --supply vdd_rx="i(vrx)":1.71 --supply vdd_tx="i(vtx)":1.8 --t0 5n --t1 15n --rate 2e9
check "two_supplies_rx_first" energy_pj_per_bit 3.50145 0.0005 share_vdd_tx_pj_per_bit 1.8 0.0005 share_vdd_rx_pj_per_bit 1.70145 0.0005
# a positive mean current is a source taking power in: refused, not counted as negative
run "$EN" --wave "$TMP/cur.txt" --supply vdd_tx="i(vtx)":1.8 --supply bad="i(vbad)":1.8 --t0 1n --t1 9n --rate 2e9
refused "positive_current"

# ngspice itself: 1.8 V across 1 kohm, i(vdd) = -1.8 mA, 3.24 mW, 1.62 pJ/bit at 2 Gb/s;
# the column asked for in ngspice's other spelling, vdd#branch.
need ngspice
cp "$ROOT/tests/cases/energy/supply_r.sp" "$TMP/"
if (cd "$TMP" && timeout 60 ngspice -b supply_r.sp > ngspice.log 2>&1) && [ -s "$TMP/supply_r.txt" ]; then
    run "$EN" --wave "$TMP/supply_r.txt" --supply vdd=vdd#branch:1.8 --t0 0.5n --t1 1.5n --rate 2g
    check "ngspice_source" energy_pj_per_bit 1.62 0.0005 share_vdd_pj_per_bit 1.62 0.0005
else
    fail "ngspice_source" "ngspice run failed: $(tail -3 "$TMP/ngspice.log" 2>/dev/null)"
fi

run "$EN" --help
if [ "$RC" -eq 0 ] && printf '%s' "$OUT" | grep -q '^usage'; then ok "help"; else fail "help" "exit $RC"; fi
ok_args=(--supply vdd_tx="i(vtx)":1.8 --rate 2e9)
run "$EN" --wave "$TMP/cur.txt" "${ok_args[@]}" --t0 15n --t1 25n;  refused "window_past_data"
run "$EN" --wave "$TMP/cur.txt" "${ok_args[@]}" --t0 -1n --t1 5n;   refused "window_before_data"
run "$EN" --wave "$TMP/cur.txt" "${ok_args[@]}" --t0 5n --t1 5n;    refused "empty_window"
run "$EN" --wave "$TMP/none.txt" "${ok_args[@]}" --t0 1n --t1 5n;   refused "missing_file"
run "$EN" --wave "$TMP/cur.txt" --supply vdd_ck="i(vck)":1.8 --rate 2e9 --t0 1n --t1 5n
refused "missing_column"
sed 's/^1.9e-08 -2.0e-03/1.9e-08 -2,0e-03/' "$TMP/cur.txt" > "$TMP/garbled.txt"
run "$EN" --wave "$TMP/garbled.txt" "${ok_args[@]}" --t0 1n --t1 5n; refused "garbled_number"
run "$EN" --wave "$TMP/cur.txt" --supply vdd_tx="i(vtx)" --rate 2e9 --t0 1n --t1 5n
refused "supply_without_volts"
run "$EN" --wave "$TMP/cur.txt" --supply vdd_tx="i(vtx)":1.8V --rate 2e9 --t0 1n --t1 5n
refused "supply_volts_garbled"
run "$EN" --wave "$TMP/cur.txt" --supply a="i(vtx)":1.8 --supply a="i(vrx)":1.8 --rate 2e9 --t0 1n --t1 5n
refused "supply_twice"
run "$EN" --wave "$TMP/cur.txt" --rate 2e9 --t0 1n --t1 5n;        refused "no_supply"
