#!/bin/bash
# Tests of tools/pulse_check on a single-pole channel whose S21 and pulse response are written
# analytically here, and on missing and garbled inputs. One line per case: ok NAME / FAIL NAME.
# Builds build/tools/pulse_check with g++ -std=c++17 -O2 -Wall if it is missing or older than
# its source. Exit status: the number of failed cases (0 = all passed); a build failure fails.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/tools/pulse_check
src=$root/tools/pulse_check.cpp
cases=$root/tests/cases/pulse_check
if [ ! -x "$bin" ] || [ "$src" -nt "$bin" ]; then
  mkdir -p "$root/build/tools"
  g++ -std=c++17 -O2 -Wall -o "$bin" "$src" || { echo "FAIL build"; exit 1; }
fi
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
fails=0

# Single pole: S21(f) = G / (1 + j f/fc), G = 0.8, fc = 1 GHz (tau = 159.15 ps).
# Source: A = 1 V open circuit, 0 until t0 = 100 ps, 66.67 ps linear edges, 50% points 500 ps apart.
# Received (50 ohm system) = S21*Vs/2 = (G/2)(A/tr)[r(t-t0) - r(t-t0-tr) - r(t-t0-UI) + r(t-t0-UI-tr)],
# with the single pole's ramp response r(x) = x - tau*(1 - exp(-x/tau)) for x > 0, else 0.
awk 'BEGIN { G = 0.8; fc = 1e9; df = 1e7;
  print " frequency s21_re s21_im";
  for (k = 0; k <= 4000; k++) { f = k*df; x = f/fc; d = 1 + x*x;
    printf " %.10e %.10e %.10e\n", f, G/d, -G*x/d } }' > "$tmp/s21.txt"

# pulse file: scale, shift (s), and two bumps (b1 at 1 ns, b2 at 3 ns, as fractions of the peak)
write_pulse() { # name scale shift b1 b2
  awk -v sc="$2" -v sh="$3" -v b1="$4" -v b2="$5" '
  function r(x) { return x > 0 ? x - tau*(1 - exp(-x/tau)) : 0 }
  BEGIN { G = 0.8; tau = 1/(2*3.141592653589793*1e9); A = 1; t0 = 100e-12; tr = 66.67e-12; ui = 500e-12;
    n = 1200; pk = 0;
    for (i = 0; i <= n; i++) { t[i] = i*5e-12; u = t[i] - sh;
      v[i] = (G/2)*(A/tr)*(r(u-t0) - r(u-t0-tr) - r(u-t0-ui) + r(u-t0-ui-tr));
      if (v[i] > pk) pk = v[i] }
    print " time v_pulse";
    for (i = 0; i <= n; i++) { x = sc*v[i];
      if (i == 200) x += b1*pk; if (i == 600) x += b2*pk;
      printf " %.10e %.10e\n", t[i], x } }' > "$tmp/$1.txt"
}
args="--amp 1 --t0 100e-12 --edge 66.67e-12 --ui 500e-12"

check_range() { # name pulsefile lo hi
  out=$("$bin" "$tmp/s21.txt" "$2" $args 2>&1); rc=$?
  pct=$(printf '%s\n' "$out" | awk '$1 == "pulse_error_pct" && $2 == "=" { print $3 }')
  if [ $rc -eq 0 ] && [ -n "$pct" ] && awk -v p="$pct" -v lo="$3" -v hi="$4" 'BEGIN { exit !(p >= lo && p <= hi) }'; then
    echo "ok $1 ($pct %)"
  else
    echo "FAIL $1 (rc $rc, pct '${pct}', want $3..$4)"; fails=$((fails+1))
  fi
}
check_fails() { # name cmd...
  local name=$1; shift
  "$@" > "$tmp/out" 2>&1; rc=$?
  if [ $rc -ne 0 ] && ! grep -q "pulse_error_pct" "$tmp/out"; then echo "ok $name"
  else echo "FAIL $name (rc $rc: $(head -c 200 "$tmp/out"))"; fails=$((fails+1)); fi
}

write_pulse exact 1 0 0 0
write_pulse double 2 0 0 0
write_pulse inverted -1 0 0 0
write_pulse late_ui 1 500e-12 0 0
write_pulse bump_first 1 0 0.05 -0.03
write_pulse bump_second 1 0 0.03 -0.05

check_range rc_exact "$tmp/exact.txt" 0 0.3
check_range rc_scaled_by_2 "$tmp/double.txt" 90 110
check_range rc_inverted "$tmp/inverted.txt" 190 210
check_range rc_shifted_one_ui "$tmp/late_ui.txt" 50 1000
# known answer 5% whichever of the two unequal bumps comes first, and whatever its sign
check_range rc_bump_5pct_first "$tmp/bump_first.txt" 4.7 5.3
check_range rc_bump_5pct_second "$tmp/bump_second.txt" 4.7 5.3
# --max gate: the 5% case must fail a 1% limit and pass a 10% one
"$bin" "$tmp/s21.txt" "$tmp/bump_first.txt" $args --max 1 > /dev/null 2>&1
if [ $? -eq 1 ]; then echo "ok max_gate_fails"; else echo "FAIL max_gate_fails"; fails=$((fails+1)); fi
"$bin" "$tmp/s21.txt" "$tmp/bump_first.txt" $args --max 10 > /dev/null 2>&1
if [ $? -eq 0 ]; then echo "ok max_gate_passes"; else echo "FAIL max_gate_passes"; fails=$((fails+1)); fi

check_fails missing_s21_file "$bin" "$tmp/none.txt" "$tmp/exact.txt" $args
check_fails missing_pulse_file "$bin" "$tmp/s21.txt" "$tmp/none.txt" $args
check_fails garbled_s21_line "$bin" "$cases/garbled_s21.txt" "$tmp/exact.txt" $args
check_fails short_pulse_row "$bin" "$tmp/s21.txt" "$cases/short_row_pulse.txt" $args
check_fails nonuniform_grid "$bin" "$cases/nonuniform_s21.txt" "$tmp/exact.txt" $args
check_fails missing_option "$bin" "$tmp/s21.txt" "$tmp/exact.txt" --amp 1 --t0 100e-12 --ui 500e-12
check_fails wrong_column "$bin" "$tmp/s21.txt" "$tmp/exact.txt" $args --v v_missing
: > "$tmp/empty.txt"
check_fails empty_file "$bin" "$tmp/s21.txt" "$tmp/empty.txt" $args

[ $fails -eq 0 ] && echo "pulse_check tests: all passed" || echo "pulse_check tests: $fails failed"
exit $fails
