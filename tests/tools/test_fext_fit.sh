#!/usr/bin/env bash
# Tests of tools/fext_fit on step responses written here by awk (Gaussian pulses, so every answer
# is known in closed form): a pure delay and a pure advance found with their signs, a factor of 2
# in amplitude moving the best code by 2x, the code's sign, clipping at full scale, the level
# before the step removed, a known residual (an orthogonal part of equal energy leaves 70.71%),
# the larger of two correlation peaks picked in both orders, the trim's settings (several tap files:
# each setting's figures, the best one picked in both orders, a tap twice as large and one of the
# wrong sign at the best setting), and bad inputs that must fail, in any of several tap files.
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

# the trim's settings: one file a setting of ft, in the order given
fitn() { local a=(--x "$TMP/$1") f; shift; for f in "$@"; do a+=(--f "$TMP/$f"); done; run "$tool" "${a[@]}" --t-step 1n; }
# ft0 late by 50 ps (73.63% left at zero lag), ft1 aligned (0%): ft1 is the best, its figures plain
fitn x.txt f_late.txt f_same.txt
check settings_late_then_aligned best_ft 1 0 fext_left_pct 0 0.01 tap_lag_ps 0 0.05 best_code 5 0.001 \
      ft0_fext_left_pct 73.63 0.05 ft0_tap_lag_ps 50 0.5 ft1_fext_left_pct 0 0.01 ft0_best_code 3.383 0.01
# ... and in the other order the best is ft0, with the same figures
fitn x.txt f_same.txt f_late.txt
check settings_aligned_then_late best_ft 0 0 fext_left_pct 0 0.01 tap_lag_ps 0 0.05 \
      ft1_fext_left_pct 73.63 0.05 ft1_tap_lag_ps 50 0.5
# two unequal misses, in both orders: late by 50 ps (73.63%) against early by 30 ps (rho =
# exp(-(30/40)^2/4) = 0.8688, 49.52% left): the early one wins wherever it stands
resp f_early30.txt f 'g(1.17e-9, 40e-12, 0.030)'
fitn x.txt f_late.txt f_early30.txt f_weak.txt
check settings_early_wins_third best_ft 1 0 fext_left_pct 49.52 0.05 tap_lag_ps -30 0.5 ft2_fext_left_pct 50 0.01
fitn x.txt f_early30.txt f_weak.txt f_late.txt
check settings_early_wins_first best_ft 0 0 fext_left_pct 49.52 0.05 tap_lag_ps -30 0.5 ft2_tap_lag_ps 50 0.5
# the best setting's reach and code: a tap twice as large needs half the code (a factor of 2
# shows in both), and one of the FEXT's own sign a negative code
fitn x.txt f_late.txt f_double.txt
check settings_twice_the_tap best_ft 1 0 tap_reach 6 0.001 best_code 2.5 0.001 ft0_tap_reach 3 0.001
fitn x.txt f_late.txt f_neg.txt
check settings_tap_of_the_same_sign best_ft 1 0 best_code -5 0.001 fext_left_pct 0 0.01

# bad inputs
fitn x.txt f_same.txt nothing.txt
refused missing_second_setting
fitn x.txt f_same.txt f_late.txt
[ "$RC" -eq 0 ] && printf '%s\n' "$OUT" | grep -q '^ft2_' && fail settings_count "a third setting printed from two files" || ok settings_count
fit x.txt nothing.txt
refused missing_file
run "$tool" --x "$TMP/x.txt" --t-step 1n
refused no_tap_file
run "$tool" --x "$TMP/x.txt" --f "$TMP/f_same.txt"
refused missing_t_step
sed '1200s/.*/1.199000e-09 -0.00x1/' "$TMP/f_same.txt" > "$TMP/garbled.txt"
fit x.txt garbled.txt
refused garbled_number
fitn x.txt f_same.txt garbled.txt f_late.txt
refused garbled_second_setting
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
fitn x.txt flat.txt f_same.txt
refused flat_first_setting
fit flat.txt f_same.txt --xcol f
refused flat_fext
run "$tool" --x "$TMP/x.txt" --f "$TMP/f_late.txt" --t-step 1n --max-lag 30p
refused lag_beyond_range
: > "$TMP/empty.txt"
fit x.txt empty.txt
refused empty_file
