#!/usr/bin/env bash
# Tests of tools/cm_step on summing-node waveforms written here, of known common mode. Rows every
# 10 ps from 0 to 110 ns; p and n carry a differential square wave of +/-0.2 V that flips every
# 500 ps (the data: it must not enter the CM) around a CM of 1.35 V; the CM's deviation is put on
# p alone at twice its size (p = 1.35 + d/2 + 2*dev, n = 1.35 - d/2), so a CM taken as p + n, or
# as p alone, reads twice the deviation. Events (order "dipfirst"; "risefirst" swaps the first two):
#   10 ns: a dip to -141 mV in 0.2 ns, then back as -141 mV * exp(-(t - 10.2 ns) / 2 ns):
#          back within 10 mV at 0.2 + 2 ln(14.1) = 5.4924 ns after the step
#   50 ns: a rise to +70 mV in 0.1 ns, then +70 mV * exp(-(t - 50.1 ns) / 4 ns):
#          within 10 mV at 0.1 + 4 ln 7 = 7.8836 ns
#  100 ns: a triangle of -50 mV (100-101 ns, its tip at 100.5), then one of +80 mV (103-104 ns):
#          the largest is +80 and the CM is last out of the band on the +80's fall, at
#          103.5 + 0.5 * 70/80 = 103.9375 ns (3.9375 ns); swapped (+80 first, -50 at 103-104 ns),
#          the largest is still +80 and the last exit is on the -50's rise: 103.9 ns (3.9 ns).
# The events lie far enough apart (40-50 ns) that each one's tail is below 0.01 mV at the next.
# Order "avg", for the running mean (--avg 2n: the mean over t +/- 1 ns):
#   10 ns: -100 mV from 10.01 to 11.00 ns (10 ps edges: 0.100 V ns in all): the mean is
#          -0.100 / 2 = -50 mV while the window holds it all, and back within 10 mV where it
#          holds 0.02 V ns: 0.1 (12 ns - t) + 0.0005 = 0.02, t = 11.805 ns (1.805 ns); the raw
#          peak is -100 mV;
#   30 ns: the +70 mV rise of 50 ns above: past the ramp the mean of A exp(-t/tau) over t +/- h
#          is A exp(-t/tau) sinh(h/tau) / (h/tau), so it is back within 10 mV at
#          0.1 + 4 ln(7 sinh(0.25) / 0.25) = 7.9252 ns; its mean peaks where the window's two
#          ends see the same value, 700 mV/ns * u = 70 mV exp(-(u + 1.9 ns) / 4 ns) with
#          u = t - 31 ns = 0.06125 ns: (350 (0.1^2 - u^2) + 280 (1 - exp(-(u + 1.9) / 4))) / 2
#          = (2.187 + 108.51) / 2 = 55.35 mV.
# Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
C=$BIN/cm_step
need "$C"

# cmwave FILE ORDER
cmwave() {
    awk -v order="$2" '
        function dip(t, T, A, tr, tau) {   # ramp to A in tr, then exponential back, tau
            if (t < T) return 0
            if (t < T + tr) return A * (t - T) / tr
            return A * exp(-(t - T - tr) / tau)
        }
        function tri(t, T, A) {             # triangle of height A from T to T + 1 ns
            if (t < T || t > T + 1000) return 0
            return t < T + 500 ? A * (t - T) / 500 : A * (T + 1000 - t) / 500
        }
        BEGIN {
            print "time v(sump) v(sumn)"
            for (k = 0; k <= 11000; k++) {
                t = 10 * k
                if (order == "dipfirst") dev = dip(t, 10000, -0.141, 200, 2000) + dip(t, 50000, 0.070, 100, 4000)
                else                     dev = dip(t, 10000, 0.070, 100, 4000) + dip(t, 50000, -0.141, 200, 2000)
                if (order == "avg") dev = (t > 10000 && t <= 11000 ? -0.1 : 0) + dip(t, 30000, 0.070, 100, 4000)
                if (order == "dipfirst") dev += tri(t, 100000, -0.050) + tri(t, 103000, 0.080)
                else if (order == "risefirst") dev += tri(t, 100000, 0.080) + tri(t, 103000, -0.050)
                d = (int(t / 500) % 2) ? 0.2 : -0.2
                printf "%.6e %.9f %.9f\n", t * 1e-12, 1.35 + d / 2 + 2 * dev, 1.35 - d / 2
            }
        }' > "$1"
}
cmwave "$TMP/dip.txt" dipfirst
cmwave "$TMP/rise.txt" risefirst
S3="--step a:10n:28n --step b:50n:68n --step c:100n:108n"
run "$C" --wave "$TMP/dip.txt" --p "v(sump)" --n "v(sumn)" $S3
check "dip_first" a_cm_ref_v 1.35 0.00001 a_cm_peak_mv -141 0.05 a_cm_excursion_mv 141 0.05 \
    a_cm_settle_ns 5.4924 0.005 b_cm_peak_mv 70 0.05 b_cm_settle_ns 7.8836 0.005 \
    c_cm_peak_mv 80 0.05 c_cm_settle_ns 3.9375 0.005 step_cm_excursion_mv 141 0.05 step_cm_settle_ns 7.8836 0.005
# the same events in the other order in time: the worst figures are the same
run "$C" --wave "$TMP/rise.txt" --p "v(sump)" --n "v(sumn)" $S3
check "rise_first" a_cm_peak_mv 70 0.05 a_cm_settle_ns 7.8836 0.005 b_cm_peak_mv -141 0.05 \
    b_cm_settle_ns 5.4924 0.005 c_cm_peak_mv 80 0.05 c_cm_settle_ns 3.9 0.005 \
    step_cm_excursion_mv 141 0.05 step_cm_settle_ns 7.8836 0.005
# the running mean over 2 ns
cmwave "$TMP/avg.txt" avg
run "$C" --wave "$TMP/avg.txt" --p sump --n sumn --avg 2n --step r:10n:20n --step e:30n:48n
check "running_mean" r_cm_peak_mv -50 0.05 r_cm_raw_peak_mv -100 0.05 r_cm_settle_ns 1.805 0.005 \
    e_cm_peak_mv 55.35 0.05 e_cm_settle_ns 7.9252 0.005 step_cm_excursion_mv 55.35 0.05
# the running mean needs A/2 of data past the window's end
run "$C" --wave "$TMP/avg.txt" --p sump --n sumn --avg 2n --step e:30n:109.5n; refused "mean_past_data"
# the steps given in the other order on the line
run "$C" --wave "$TMP/dip.txt" --p "v(sump)" --n "v(sumn)" --step c:100n:108n --step b:50n:68n --step a:10n:28n
check "steps_reordered" a_cm_excursion_mv 141 0.05 step_cm_excursion_mv 141 0.05 step_cm_settle_ns 7.8836 0.005
# p and n swapped: the CM is the same
run "$C" --wave "$TMP/dip.txt" --p "v(sumn)" --n "v(sump)" --step a:10n:28n
check "p_n_swapped" a_cm_peak_mv -141 0.05 a_cm_settle_ns 5.4924 0.005
# a wider band: 0.2 + 2 ln(141/20) = 4.1063 ns, held 1.89 ns to the window's end
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step a:10n:16n --tol 20m
check "tol_20mv" a_cm_settle_ns 4.1063 0.005
# a step that never leaves the band: settle 0 (the data alone, over 0-8 ns)
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step q:4n:9n
check "quiet" q_cm_excursion_mv 0 0.001 q_cm_settle_ns 0 0.0001

# refused: still outside the band at the window's end; back inside less than the hold before it
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step a:10n:14n;   refused "not_settled"
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step a:10n:15.9n; refused "settled_late"
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step a:10n:28n --step b:20n:40n; refused "overlap"
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step a:1n:8n;     refused "no_span_before"
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step a:100n:120n; refused "past_data"
run "$C" --wave "$TMP/dip.txt" --p sump --n sumx --step a:10n:28n;   refused "missing_column"
run "$C" --wave "$TMP/none.txt" --p sump --n sumn --step a:10n:28n;  refused "missing_file"
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn;                    refused "no_step"
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step a:10n;       refused "step_spec"
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step a:28n:10n;   refused "step_backwards"
run "$C" --wave "$TMP/dip.txt" --p sump --n sumn --step a:10n:20n --step a:30n:40n; refused "name_twice"
awk 'NR == 1500 { $2 = "1.3x" } { print }' "$TMP/dip.txt" > "$TMP/garbled.txt"
run "$C" --wave "$TMP/garbled.txt" --p sump --n sumn --step a:10n:28n; refused "garbled_number"
awk 'NR == 1500 { $3 = "" } { print }' "$TMP/dip.txt" > "$TMP/short.txt"
run "$C" --wave "$TMP/short.txt" --p sump --n sumn --step a:10n:28n;   refused "short_row"
run "$C" --help
if [ "$RC" -eq 0 ] && printf '%s' "$OUT" | grep -q '^usage'; then ok "help"; else fail "help" "exit $RC"; fi
