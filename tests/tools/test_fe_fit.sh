#!/usr/bin/env bash
# Tests of tools/fe_fit: a parameter file of known responses and linear code tables, and
# "transistor" waveforms made here by the same superposition written out independently (awk):
# the exact one fits to 0%; one with twice the signal and one with its sign turned fit to the
# share that follows from the definition (computed here from the signal); a 10 mV offset shows
# as the bias; a code given with the wrong sign, or a
# neighbour's timing off by one UI, moves the fit; refused inputs. Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
FF=$BIN/fe_fit
need "$FF"

# responses (mV, 5 ps, 400 samples): s_c = 200 (1 - exp(-t/100p)); s_p = -120 (1 - exp(-t/150p));
# s_fl = 40 (t/50p) exp(1 - t/50p); s_xl = -8 (t/50p) exp(1 - t/50p); s_xr = s_fr = 0; g(k) = k/15
awk 'BEGIN {
  printf "# test parameters (tests/tools/test_fe_fit.sh)\ndt_ps = 5\nn_resp = 400\n";
  printf "s_c ="; for (k = 0; k < 400; k++) printf " %.6f", 200 * (1 - exp(-k * 5 / 100)); printf "\n";
  printf "s_p ="; for (k = 0; k < 400; k++) printf " %.6f", -120 * (1 - exp(-k * 5 / 150)); printf "\n";
  printf "s_fl ="; for (k = 0; k < 400; k++) { x = k * 5 / 50; printf " %.6f", 40 * x * exp(1 - x) } printf "\n";
  printf "s_xl ="; for (k = 0; k < 400; k++) { x = k * 5 / 50; printf " %.6f", -8 * x * exp(1 - x) } printf "\n";
  printf "s_xr ="; for (k = 0; k < 400; k++) printf " 0"; printf "\n";
  printf "s_fr ="; for (k = 0; k < 400; k++) printf " 0"; printf "\n";
  for (j = 0; j < 4; j++) { split("g_c g_p g_fl g_fr", nm, " "); printf "%s =", nm[j + 1];
    for (k = -15; k <= 15; k++) printf " %.6f", k / 15; printf "\n" }
  print "corner = tt"
}' > "$TMP/p.txt"

# wave FILE SCALE OFFSET: y = 0.05 + OFFSET + SCALE * (model), every 2 ps over 0..10 ns, with the
# codes c = 12, p = -5, fl = 9 (fr = 0), victim PRBS7 phase 0 from 0.5 ns, left phase 42 from
# 0.6 ns (right: zero responses), UI 500 ps, 60 ps edges (50% at start + 30 ps)
wave() {
  awk -v f="$1" -v sc="$2" -v off="$3" '
  function prbs(i) { return b[i % 127] }
  function sC(t) { return t <= 0 ? 0 : 0.200 * (1 - exp(-t / 100e-12)) }
  function sP(t) { return t <= 0 ? 0 : -0.120 * (1 - exp(-t / 150e-12)) }
  function bump(t, a) { if (t <= 0) return 0; x = t / 50e-12; return a * x * exp(1 - x) }
  BEGIN {
    for (n = 0; n < 127; n++) b[n] = (n < 7) ? 1 : (b[n-6] + b[n-7]) % 2;
    gc = 12 / 15; gp = -5 / 15; gfl = 9 / 15;
    nv = 0; pv = 0; for (k = 0; k < 19; k++) { d = prbs(k); if (d != pv) { tv[nv] = 0.5e-9 + k * 500e-12 + 30e-12; sv[nv++] = d - pv }; pv = d }
    nl = 0; pl = 0; for (k = 0; k < 19; k++) { d = prbs(42 + k); if (d != pl) { tl[nl] = 0.6e-9 + k * 500e-12 + 30e-12; sl[nl++] = d - pl }; pl = d }
    print "time ysum" > f;
    for (i = 0; i <= 5000; i++) { t = i * 2e-12; y = m(t); printf "%.6e %.9f\n", t, 0.05 + off + sc * y > f }
    # r = rms(m) / (rms of m about its mean) over the check window, 5 ps samples: a signal scaled
    # by SCALE then fits to |SCALE - 1| / |SCALE| * r
    n = 0; s1 = 0; s2 = 0; for (i = 0; i <= 1900; i++) { y = m(0.5e-9 + i * 5e-12); n++; s1 += y; s2 += y * y }
    printf "%.6f\n", sqrt(s2 / n) / sqrt(s2 / n - (s1 / n) ^ 2) > (f ".r") }
  function m(t,   y, j) { y = 0;
    for (j = 0; j < nv; j++) y += sv[j] * (gc * sC(t - tv[j]) + gp * sP(t - tv[j]));
    for (j = 0; j < nl; j++) y += sl[j] * (gc * bump(t - tl[j], -0.008) + gfl * bump(t - tl[j], 0.040));
    return y }'
}
common=(--params "$TMP/p.txt" --col ysum --p -5 --fl 9 --fr 0 --ui 500p --bits 19 --edge 60p
        --v 0:0.5n --l 42:0.6n --r 85:0.7n --base0 0.1n --base1 0.4n --t0 0.5n --t1 10n)
wave "$TMP/w1.txt" 1 0
run "$FF" --wave "$TMP/w1.txt" --c 12 "${common[@]}"
check exact front_end_fit_pct 0 0.05 front_end_bias_mv 0 0.01
r=$(cat "$TMP/w1.txt.r")
wave "$TMP/w2.txt" 2 0
run "$FF" --wave "$TMP/w2.txt" --c 12 "${common[@]}"
check twice_the_signal front_end_fit_pct "$(awk -v r="$r" 'BEGIN {print 50 * r}')" 0.2
wave "$TMP/w3.txt" -1 0
run "$FF" --wave "$TMP/w3.txt" --c 12 "${common[@]}"
check sign_turned front_end_fit_pct "$(awk -v r="$r" 'BEGIN {print 200 * r}')" 0.5
# a constant 10 mV after the base window: the bias is +10 mV
awk 'NR == 1 || $1 < 0.45e-9 { print; next } { printf "%s %.9f\n", $1, $2 + 0.010 }' "$TMP/w1.txt" > "$TMP/w4.txt"
run "$FF" --wave "$TMP/w4.txt" --c 12 "${common[@]}"
check offset front_end_bias_mv 10 0.05
# the cursor code given as -12: the model's victim part turns over, the fit is far from 0
run "$FF" --wave "$TMP/w1.txt" --c -12 "${common[@]}"
if [ "$RC" -eq 0 ] && awk -v g="$(printf '%s\n' "$OUT" | awk '$1 == "front_end_fit_pct" {print $3}')" 'BEGIN { exit !(g > 50) }'; then
    ok wrong_code_sign; else fail wrong_code_sign "exit $RC, $OUT"; fi
# the left neighbour's start one UI late: its part no longer fits
run "$FF" --wave "$TMP/w1.txt" --c 12 --params "$TMP/p.txt" --col ysum --p -5 --fl 9 --fr 0 --ui 500p --bits 19 --edge 60p \
    --v 0:0.5n --l 42:1.1n --r 85:0.7n --base0 0.1n --base1 0.4n --t0 0.5n --t1 10n
if [ "$RC" -eq 0 ] && awk -v g="$(printf '%s\n' "$OUT" | awk '$1 == "front_end_fit_pct" {print $3}')" 'BEGIN { exit !(g > 2) }'; then
    ok neighbour_timing; else fail neighbour_timing "exit $RC, $OUT"; fi

run "$FF" --wave "$TMP/none.txt" --c 12 "${common[@]}"
refused missing_wave
sed '/^s_fl =/d' "$TMP/p.txt" > "$TMP/p_nofl.txt"
run "$FF" --wave "$TMP/w1.txt" --c 12 --params "$TMP/p_nofl.txt" --col ysum --p -5 --fl 9 --fr 0 --ui 500p --bits 19 \
    --edge 60p --v 0:0.5n --l 42:0.6n --r 85:0.7n --base0 0.1n --base1 0.4n --t0 0.5n --t1 10n
refused missing_key
sed 's/^g_p = -1.000000/g_p = -1.0O0000/' "$TMP/p.txt" > "$TMP/p_bad.txt"
run "$FF" --wave "$TMP/w1.txt" --c 12 --params "$TMP/p_bad.txt" --col ysum --p -5 --fl 9 --fr 0 --ui 500p --bits 19 \
    --edge 60p --v 0:0.5n --l 42:0.6n --r 85:0.7n --base0 0.1n --base1 0.4n --t0 0.5n --t1 10n
refused garbled_param
{ cat "$TMP/p.txt"; grep '^s_c =' "$TMP/p.txt"; } > "$TMP/p_rep.txt"
run "$FF" --wave "$TMP/w1.txt" --c 12 --params "$TMP/p_rep.txt" --col ysum --p -5 --fl 9 --fr 0 --ui 500p --bits 19 \
    --edge 60p --v 0:0.5n --l 42:0.6n --r 85:0.7n --base0 0.1n --base1 0.4n --t0 0.5n --t1 10n
refused repeated_key
run "$FF" --wave "$TMP/w1.txt" --c 16 "${common[@]}"
refused code_out_of_range
run "$FF" --wave "$TMP/w1.txt" --c 12 "${common[@]/10n/12n}"
refused window_past_end
