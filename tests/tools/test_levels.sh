#!/usr/bin/env bash
# Tests of tools/levels: a pad of known '1' and '0' levels against a reference above and below
# its mid-level (the sign of the offset), the summing node's common mode, a window that excludes
# an outlier, and refused inputs. Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
LV=$BIN/levels
need "$LV"

# pad: one PRBS7 period (b[0..6] = 1, b[n] = b[n-6] xor b[n-7]) at 1 ns a bit, '1' = 1.80 V and
# '0' = 1.05 V (mid-level 1.425 V), steps of 1 ps, then a 2.5 V spike at 130 ns after the window;
# vrefa = 1.440 V (15 mV above the mid-level), vrefb = 1.405 V (20 mV below); sump = 1.45 +/- 0.1 V
# and sumn = 1.25 -/+ 0.1 V with the bit: CM 1.35 V
awk 'BEGIN {
  for (n = 0; n < 127; n++) b[n] = (n < 7) ? 1 : (b[n-6] + b[n-7]) % 2;
  print "time v(pad_v) v(vrefa) v(vrefb) v(sump) v(sumn)";
  for (k = 0; k < 127; k++) {
    v = b[k] ? 1.80 : 1.05; d = b[k] ? 0.1 : -0.1;
    printf "%.6e %.4f 1.440 1.405 %.4f %.4f\n", k * 1e-9 + 1e-12, v, 1.45 + d, 1.25 - d;
    printf "%.6e %.4f 1.440 1.405 %.4f %.4f\n", (k + 1) * 1e-9 - 1e-12, v, 1.45 + d, 1.25 - d;
  }
  print "1.30e-07 2.5 1.440 1.405 1.45 1.25";
  print "1.40e-07 1.05 1.440 1.405 1.45 1.25";
}' > "$TMP/w.txt"
# whole period [1 ps, 127 ns - 1 ps]: mean = 1.05 + 0.75*64/127, mid = mean - 0.75/254 = 1.425
run "$LV" --wave "$TMP/w.txt" --pad "v(pad_v)" --vref "v(vrefa)" --p "v(sump)" --n "v(sumn)" --t0 1e-12 --t1 126.999e-9
check above pad_hi_v 1.80 1e-4 pad_lo_v 1.05 1e-4 pad_mid_v 1.425 2e-4 vref_offset_mv 15 0.2 sum_cm_v 1.35 1e-4
run "$LV" --wave "$TMP/w.txt" --pad "v(pad_v)" --vref "v(vrefb)" --p "v(sump)" --n "v(sumn)" --t0 1e-12 --t1 126.999e-9
check below vref_offset_mv -20 0.2
# p and n given the other way round: the CM is the same
run "$LV" --wave "$TMP/w.txt" --pad "v(pad_v)" --vref "v(vrefb)" --p "v(sumn)" --n "v(sump)" --t0 1e-12 --t1 126.999e-9
check swapped_pn sum_cm_v 1.35 1e-4
# a window reaching the 2.5 V spike at 130 ns moves the '1' level: the window is honoured
run "$LV" --wave "$TMP/w.txt" --pad "v(pad_v)" --vref "v(vrefa)" --p "v(sump)" --n "v(sumn)" --t0 1e-12 --t1 135e-9
check window_honoured pad_hi_v 2.5 1e-4

run "$LV" --wave "$TMP/none.txt" --pad "v(pad_v)" --vref "v(vrefa)" --p "v(sump)" --n "v(sumn)" --t0 1n --t1 7n
refused missing_file
run "$LV" --wave "$TMP/w.txt" --pad "v(pad_x)" --vref "v(vrefa)" --p "v(sump)" --n "v(sumn)" --t0 1n --t1 7n
refused missing_column
sed '2s/1.8000/1.8O00/' "$TMP/w.txt" > "$TMP/bad.txt"
run "$LV" --wave "$TMP/bad.txt" --pad "v(pad_v)" --vref "v(vrefa)" --p "v(sump)" --n "v(sumn)" --t0 1n --t1 7n
refused garbled_number
run "$LV" --wave "$TMP/w.txt" --pad "v(pad_v)" --vref "v(vrefa)" --p "v(sump)" --n "v(sumn)" --t0 1n --t1 200n
refused window_outside
