#!/usr/bin/env bash
# Tests of tools/step_resp: a first-order step of known size and time constant (the samples, the
# pulse peak and its time), a falling step (the sign), t50 and dt honoured, --hold, --scale, and
# refused inputs. Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
SR=$BIN/step_resp
need "$SR"

# y = 0.1 V until 1 ns, then 0.1 + A (1 - exp(-(t - 1 ns)/200 ps)), A = 0.25 V; rows every 1 ps
# to 12 ns, and a column z = -y + 0.3 (a falling step of the same size)
awk 'BEGIN { print "time ysum z";
  for (i = 0; i <= 12000; i++) { t = i * 1e-12; y = 0.1; if (t > 1e-9) y += 0.25 * (1 - exp(-(t - 1e-9) / 200e-12));
    printf "%.6e %.9f %.9f\n", t, y, 0.3 - y } }' > "$TMP/w.txt"

# the k-th value (k = 0 first) of the NAME line in OUT
val() { printf '%s\n' "$OUT" | awk -v k="$1" '$2 == "=" {print $(k + 3); exit}'; }
near() { awk -v g="$1" -v w="$2" -v t="$3" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(d <= t) }'; }
# case NAME K WANT TOL...: exit 0 and each K-th sample within TOL of WANT (mV)
samples() {
    local c=$1; shift
    if [ "$RC" -ne 0 ]; then fail "$c" "exit $RC: $ERR"; return; fi
    while [ $# -ge 3 ]; do
        local g; g=$(val "$1")
        if [ -z "$g" ] || ! near "$g" "$2" "$3"; then fail "$c" "sample $1 = '$g', want $2 +/- $3"; return; fi
        shift 3
    done
    ok "$c"
}

# s(k * 5 ps) = 250 (1 - exp(-k * 5/200)) mV: k = 0 -> 0, k = 40 (200 ps) -> 158.03, k = 399 -> 250.0
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name s_c
samples rising 0 0 0.01 40 158.030 0.05 100 229.479 0.05 399 249.99 0.05
# comment line: pulse s(t) - s(t - 500 ps) peaks at 500 ps with 250 (1 - e^-2.5) = 229.48 mV
if printf '%s\n' "$OUT" | grep -q '^# s_c: final 250 mV, step peak 250 mV at 1995 ps, pulse peak 229.5 mV at 500 ps$'; then
    ok pulse_peak; else fail pulse_peak "comment line: $(printf '%s\n' "$OUT" | tail -1)"; fi
# the falling column: the same samples with the sign turned
run "$SR" --wave "$TMP/w.txt" --col z --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name s_x
samples falling 40 -158.030 0.05 399 -249.99 0.05
# t50 half a time constant late: the samples move (the time base is honoured)
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1.1n --base0 0.5n --base1 1n --dt 5p --n 400 --name s_c
samples t50_honoured 0 98.37 0.05
# dt of 10 ps: sample 20 is again 200 ps after t50
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1n --base0 0.5n --base1 1n --dt 10p --n 300 --name s_c
samples dt_10ps 20 158.030 0.05
# --hold 1 ns: later samples keep s(1 ns) = 250 (1 - e^-5) = 248.32 mV
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name s_c --hold 1n
samples hold 200 248.32 0.05 399 248.32 0.05
# --scale 1: volts
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name s_c --scale 1
samples scale_volts 40 0.158030 0.0001

run "$SR" --wave "$TMP/none.txt" --col ysum --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name s_c
refused missing_file
run "$SR" --wave "$TMP/w.txt" --col yother --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name s_c
refused missing_column
sed '300s/0\.1000/0.1O00/' "$TMP/w.txt" > "$TMP/bad.txt"
run "$SR" --wave "$TMP/bad.txt" --col ysum --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name s_c
refused garbled_number
# 2000 samples of 5 ps from 1 ns end at 11 ns: inside; 2500 end past 12 ns: refused, never shortened
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1n --base0 0.5n --base1 1n --dt 5p --n 2500 --name s_c
refused past_the_end
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1n --base0 0.9n --base1 1.2n --dt 5p --n 400 --name s_c
refused base_after_step
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name "s c"
refused bad_name
# --cross50: half of the final 250 mV is reached at 200 ps * ln 2 = 138.63 ps after t50
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name tx_delay_v_ps --cross50
check cross50 tx_delay_v_ps 138.63 0.3
# the falling step too: the crossing of half of -250 mV
run "$SR" --wave "$TMP/w.txt" --col z --t50 1n --base0 0.5n --base1 1n --dt 5p --n 400 --name d --cross50
check cross50_falling d 138.63 0.3
# t50 40 ps later: the crossing comes 40 ps sooner
run "$SR" --wave "$TMP/w.txt" --col ysum --t50 1.04n --base0 0.5n --base1 1n --dt 5p --n 400 --name d --cross50
check cross50_t50 d 98.63 0.3
