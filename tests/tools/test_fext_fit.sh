#!/usr/bin/env bash
# Tests of tools/fext_fit on step responses written here by awk (Gaussian pulses, so every answer
# is known in closed form): a pure delay and a pure advance found with their signs, a factor of 2
# in amplitude moving the best code by 2x, the code's sign, clipping at full scale, the level
# before the step removed, a known residual (an orthogonal part of equal energy leaves 70.71%),
# the larger of two correlation peaks picked in both orders, and bad inputs that must fail.
. "$(dirname "$0")/lib.sh"
tool=$BIN/fext_fit
need "$tool"

# resp FILE NAME EXPR: time 0..3.5 ns in 1 ps steps and one column NAME = EXPR, where EXPR may use
# t (s) and g(c, s, a) = a*exp(-(t-c)^2/(2 s^2)), h(c, s, a) = a*(t-c)/s*exp(-(t-c)^2/(2 s^2))
resp() {
    awk -v name="$2" "
      function g(c, s, a) { return a * exp(-(t - c)^2 / (2 * s^2)) }
      function h(c, s, a) { return a * (t - c) / s * exp(-(t - c)^2 / (2 * s^2)) }
      BEGIN { print \"time\", name
              for (i = 0; i <= 3500; i++) { t = i * 1e-12; printf \"%.6e %.9e\n\", t, $3 } }" > "$TMP/$1"
}
fit() { run "$tool" --x "$TMP/$1" --f "$TMP/$2" --t-step 1n "${@:3}"; }

# the FEXT: -10 mV, sigma 40 ps, at 1.2 ns
resp x.txt x 'g(1.2e-9, 40e-12, -0.010)'
# rms over the 2 ns window (2001 samples): 10 mV * sqrt(40 ps * sqrt(pi) / 2.001 ns) = 1.8823 mV
resp f_same.txt f 'g(1.2e-9, 40e-12, 0.030)'
fit x.txt f_same.txt
check aligned_tap fext_peak_mv 10 0.01 fext_rms_mv 1.8823 0.002 tap_reach 3 0.001 tap_lag_ps 0 0.05 \
      best_code 5 0.001 fext_left_pct 0 0.01
# a pure delay of +50 ps: the tap comes late, found with its sign; aligned it cancels all
resp f_late.txt f 'g(1.25e-9, 40e-12, 0.030)'
fit x.txt f_late.txt
check delay_late tap_lag_ps 50 0.5 fext_left_at_lag_pct 0 0.5 tap_reach 3 0.001
# ... and a pure advance of 50 ps
resp f_early.txt f 'g(1.15e-9, 40e-12, 0.030)'
fit x.txt f_early.txt
check delay_early tap_lag_ps -50 0.5 fext_left_at_lag_pct 0 0.5
# at zero lag a 50 ps shift of a 40 ps pulse correlates by rho = exp(-(50/40)^2/4) = 0.6766, so
# the best code is 5 rho = 3.383 and leaves sqrt(1 - rho^2) = 73.63%
check delay_late_zero_lag fext_left_pct 73.63 0.05 best_code 3.383 0.01
# a tap twice as large needs half the code; one of the same sign as the FEXT needs a negative code
resp f_double.txt f 'g(1.2e-9, 40e-12, 0.060)'
fit x.txt f_double.txt
check twice_the_tap best_code 2.5 0.001 tap_reach 6 0.001
resp f_neg.txt f 'g(1.2e-9, 40e-12, -0.030)'
fit x.txt f_neg.txt
check tap_of_the_same_sign best_code -5 0.001 tap_lag_ps 0 0.05 fext_left_pct 0 0.01
# a tap at half the FEXT: the code clips at +15 and leaves half
resp f_weak.txt f 'g(1.2e-9, 40e-12, 0.005)'
fit x.txt f_weak.txt
check clipped_at_full_scale best_code 15 0.001 fext_left_pct 50 0.01 tap_reach 0.5 0.001
# the level before the step is removed from each file (0.3 V and -0.13 V here)
resp xo.txt x '0.3 + g(1.2e-9, 40e-12, -0.010)'
resp fo.txt f '-0.13 + g(1.25e-9, 40e-12, 0.030)'
fit xo.txt fo.txt
check levels_removed fext_peak_mv 10 0.01 tap_lag_ps 50 0.5 tap_reach 3 0.001
# an orthogonal part of equal energy (the pulse's odd twin, amplitude sqrt(2) times): 70.71% left
resp f_orth.txt f 'g(1.2e-9, 40e-12, 0.010) + h(1.2e-9, 40e-12, 0.014142136)'
fit x.txt f_orth.txt
check orthogonal_part fext_left_pct 70.71 0.05 best_code 7.5 0.01
# two copies in the tap, 220 ps apart (their cross-correlation is 5e-4 of the peaks'): the larger
# correlation wins, in both orders
resp f_two_a.txt f 'g(1.10e-9, 40e-12, 0.010) + g(1.32e-9, 40e-12, 0.020)'
fit x.txt f_two_a.txt
check larger_peak_late tap_lag_ps 120 0.5
resp f_two_b.txt f 'g(1.10e-9, 40e-12, 0.020) + g(1.32e-9, 40e-12, 0.010)'
fit x.txt f_two_b.txt
check larger_peak_early tap_lag_ps -100 0.5

# bad inputs
fit x.txt nothing.txt
refused missing_file
run "$tool" --x "$TMP/x.txt" --f "$TMP/f_same.txt"
refused missing_t_step
sed '1200s/.*/1.199000e-09 -0.00x1/' "$TMP/f_same.txt" > "$TMP/garbled.txt"
fit x.txt garbled.txt
refused garbled_number
sed '1200s/.*/1.199000e-09 nan/' "$TMP/f_same.txt" > "$TMP/nan.txt"
fit x.txt nan.txt
refused nan_value
sed '1s/.*/time y/' "$TMP/f_same.txt" > "$TMP/wrongcol.txt"
fit x.txt wrongcol.txt
refused wrong_column
tail -n +2 "$TMP/f_same.txt" > "$TMP/noheader.txt"
fit x.txt noheader.txt
refused no_header
head -n 2000 "$TMP/f_same.txt" > "$TMP/short.txt"
fit x.txt short.txt
refused window_past_the_data
resp flat.txt f '0.2'
fit x.txt flat.txt
refused flat_tap
fit flat.txt f_same.txt --xcol f
refused flat_fext
run "$tool" --x "$TMP/x.txt" --f "$TMP/f_late.txt" --t-step 1n --max-lag 30p
refused lag_beyond_range
: > "$TMP/empty.txt"
fit x.txt empty.txt
refused empty_file
