#!/usr/bin/env bash
# Tests of the model's perturbation (model/perturb.hpp; gwafir_model perturb and train's
# --perturb-* options): the drawn rms is the one asked for (a factor of 2 either way fails), a
# larger rms scales the same draws with their sign, the noise lies on the response samples alone
# and the DC kind on the levels and as one offset a response, each kind's draws stand apart from
# the other's, a seed repeats, and train with the options trains as on the written file. A missing
# or garbled option or file fails. The input is the committed tt case tests/cases/logic/base_tt.txt.
# Prints one ok/FAIL line a case and "N passed, M failed"; exit non-zero if any failed.
# MODEL=path overrides build/model/gwafir_model.
# The case helpers (ok, fail, run, refused) and ROOT and TMP come from tests/tools/lib.sh.
. "$(dirname "$0")/../tools/lib.sh"
M=${MODEL:-$ROOT/build/model/gwafir_model}
P=$ROOT/tests/cases/logic/base_tt.txt
if [ ! -x "$M" ] || [ ! -s "$P" ]; then
    echo "FAIL setup: $M is not built (make model) or $P is missing"
    echo "0 passed, 1 failed"
    exit 1
fi
# diffs A B: one line a key, "key n rms mean min max" of (B - A) in uV over the key's values
diffs() {
    awk 'FNR == 1 { f++ } /^#/ { next }
         $1 == "corner" { next }
         { k = $1; for (i = 3; i <= NF; i++) {
             if (f == 1) a[k, i] = $i
             else { d = ($i - a[k, i]) * 1000; n[k]++; s[k] += d; q[k] += d * d
                    if (!(k in lo) || d < lo[k]) lo[k] = d; if (!(k in hi) || d > hi[k]) hi[k] = d } } }
         END { for (k in n) printf "%s %d %.6g %.6g %.6g %.6g\n", k, n[k], sqrt(q[k] / n[k]), s[k] / n[k], lo[k], hi[k] }' "$1" "$2"
}
# pooled FILE: the rms over the response samples of a diffs file, and their count
pooled() {
    awk '$1 ~ /^s(50)?_/ { n += $2; q += $2 * $3 * $3 }
        END { if (n == 0) print "none 0"; else printf "%.6g %d\n", sqrt(q / n), n }' "$1"
}
within() { awk -v g="$1" -v w="$2" -v t="$3" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(g != "none" && d <= t) }'; }

# ---- noise: 1 uV rms on the 12 responses' 24,000 samples, nothing else moved
run "$M" perturb --params "$P" --out "$TMP/n1.txt" --perturb-noise-uv 1 --perturb-seed 5
if [ "$RC" -ne 0 ]; then fail noise_rms "exit $RC: $ERR"; else
    diffs "$P" "$TMP/n1.txt" > "$TMP/dn1"
    read -r r n < <(pooled "$TMP/dn1")
    moved=$(awk '$1 !~ /^s(50)?_/ && ($5 != 0 || $6 != 0) { print $1 }' "$TMP/dn1" | xargs)
    mean=$(awk '$1 ~ /^s_/ { n += $2; s += $2 * $4 } END { printf "%.6g", s / n }' "$TMP/dn1")
    if ! within "$r" 1 0.05 || [ "$n" -ne 24000 ]; then fail noise_rms "rms $r uV over $n samples, want 1 +/- 0.05 over 24000"
    elif [ -n "$moved" ]; then fail noise_rms "keys other than responses moved: $moved"
    elif ! within "$mean" 0 0.05; then fail noise_rms "mean $mean uV, want 0 +/- 0.05"
    else ok noise_rms; fi
fi

# ---- a larger rms scales the same draws, sign kept: every sample's move at 3 uV is 3x its move at 1
run "$M" perturb --params "$P" --out "$TMP/n3.txt" --perturb-noise-uv 3 --perturb-seed 5
if [ "$RC" -ne 0 ]; then fail noise_scale "exit $RC: $ERR"; else
    worst=$(awk 'FNR == 1 { f++ } /^#/ || $1 !~ /^s_/ { next }
        { for (i = 3; i <= NF; i++) { if (f == 1) a[$1, i] = $i; else if (f == 2) b[$1, i] = $i
              else { e = ($i - a[$1, i]) - 3 * (b[$1, i] - a[$1, i]); if (e < 0) e = -e; if (e > w) w = e } } }
        END { printf "%.3g", w * 1000 }' "$P" "$TMP/n1.txt" "$TMP/n3.txt")
    if within "$worst" 0 1e-6; then ok noise_scale; else fail noise_scale "3 uV against 3 x 1 uV: worst difference $worst uV"; fi
fi

# the DC levels of the parameter file (slicer_sigma_mv is a spread, not a level: it stays)
levels_re='^((y0_c|y1_c|y0_p|y1_p|yoff|pad_lo|pad_hi)_mv|vref_mv|ladder_mv)$'
# ---- DC: one offset a response (all its samples alike), 1 uV rms over the 67 draws
run "$M" perturb --params "$P" --out "$TMP/d1.txt" --perturb-dc-uv 1 --perturb-seed 5
if [ "$RC" -ne 0 ]; then fail dc_rms "exit $RC: $ERR"; else
    diffs "$P" "$TMP/d1.txt" > "$TMP/dd1"
    spread=$(awk '$1 ~ /^s_/ { w = $6 - $5; if (w > m) m = w } END { printf "%.3g", m + 0 }' "$TMP/dd1")
    # 12 response offsets, 7 levels, 16 vref, 32 ladder: 67 draws; the rms of 67 normal draws lies
    # within +/- 35% of the sigma with a margin of ~4 standard errors, and 2x or 0.5x lies outside
    all=$(awk -v L="$levels_re" '$1 ~ /^s_/ { n++; q += $4 * $4 } ($1 ~ L) { n += $2; q += $2 * $3 * $3 }
        END { printf "%.6g %d", sqrt(q / n), n }' "$TMP/dd1")
    read -r r n <<< "$all"
    moved=$(awk -v L="$levels_re" '!($1 ~ /^s_/ || $1 ~ L) && ($5 != 0 || $6 != 0) { print $1 }' "$TMP/dd1" | xargs)
    levels=$(awk -v L="$levels_re" '$1 ~ L && $5 == 0 && $6 == 0 { print $1 }' "$TMP/dd1" | xargs)
    if ! within "$spread" 0 1e-6; then fail dc_rms "a response's samples moved unequally (spread $spread uV)"
    elif [ "$n" -ne 67 ] || ! within "$r" 1 0.35; then fail dc_rms "rms $r uV over $n draws, want 1 +/- 0.35 over 67"
    elif [ -n "$moved" ]; then fail dc_rms "keys other than levels and responses moved: $moved"
    elif [ -n "$levels" ]; then fail dc_rms "levels not moved: $levels"
    else ok dc_rms; fi
fi

# ---- the two kinds apart: noise + DC is the noise-only file's move plus the DC-only file's
run "$M" perturb --params "$P" --out "$TMP/b1.txt" --perturb-noise-uv 1 --perturb-dc-uv 1 --perturb-seed 5
if [ "$RC" -ne 0 ]; then fail kinds_apart "exit $RC: $ERR"; else
    worst=$(awk 'FNR == 1 { f++ } /^#/ || $1 == "corner" { next }
        { for (i = 3; i <= NF; i++) { if (f == 1) a[$1, i] = $i; else if (f == 2) n[$1, i] = $i; else if (f == 3) d[$1, i] = $i
              else { e = ($i - a[$1, i]) - (n[$1, i] - a[$1, i]) - (d[$1, i] - a[$1, i]); if (e < 0) e = -e; if (e > w) w = e } } }
        END { printf "%.3g", w * 1000 }' "$P" "$TMP/n1.txt" "$TMP/d1.txt" "$TMP/b1.txt")
    if within "$worst" 0 1e-6; then ok kinds_apart; else fail kinds_apart "worst difference $worst uV"; fi
fi

# ---- seeds: the same seed repeats bit for bit, another seed draws otherwise
run "$M" perturb --params "$P" --out "$TMP/n1b.txt" --perturb-noise-uv 1 --perturb-seed 5
r1=$RC
run "$M" perturb --params "$P" --out "$TMP/n6.txt" --perturb-noise-uv 1 --perturb-seed 6
if [ "$r1" -ne 0 ] || [ "$RC" -ne 0 ]; then fail seeds "exit $r1 / $RC: $ERR"
elif ! cmp -s "$TMP/n1.txt" "$TMP/n1b.txt"; then fail seeds "seed 5 twice gave two files"
elif [ "$(diff <(grep -v '^#' "$TMP/n1.txt") <(grep -v '^#' "$TMP/n6.txt") | grep -c '^<')" -ne 12 ]; then
    fail seeds "seeds 5 and 6 do not differ on every response"
else ok seeds; fi

# ---- train with the options trains as on the written file (same codes, same words)
run "$M" train --params "$P" --codes-out "$TMP/ct1.txt" --perturb-noise-uv 1 --perturb-seed 5
o1=$OUT; r1=$RC
run "$M" train --params "$TMP/n1.txt" --codes-out "$TMP/ct2.txt"
o2=$OUT
if [ "$r1" -ne 0 ] || [ "$RC" -ne 0 ]; then fail train_as_file "exit $r1 / $RC: $ERR"
elif ! diff -q <(grep -v '^#' "$TMP/ct1.txt") <(grep -v '^#' "$TMP/ct2.txt") > /dev/null; then
    fail train_as_file "codes differ: $(diff <(grep -v '^#' "$TMP/ct1.txt") <(grep -v '^#' "$TMP/ct2.txt") | xargs)"
elif [ "$(printf '%s\n' "$o1" | grep -v '^perturb_')" != "$o2" ]; then fail train_as_file "figures differ"
elif ! printf '%s\n' "$o1" | grep -qx 'perturb_noise_uv = 1' || ! grep -q 'perturbed parameter file' "$TMP/ct1.txt"; then
    fail train_as_file "the perturbed training does not say so (figure perturb_noise_uv, codes file's comment)"
else ok train_as_file; fi

# ---- refused: a missing or garbled option or file
run "$M" perturb --params "$P" --out "$TMP/x.txt" --perturb-noise-uv 1
refused refuse_no_seed
run "$M" train --params "$P" --codes-out "$TMP/x.txt" --perturb-seed 3
refused refuse_seed_alone
run "$M" perturb --params "$P" --out "$TMP/x.txt" --perturb-dc-uv 1mV --perturb-seed 3
refused refuse_unit_suffix
run "$M" perturb --params "$P" --out "$TMP/x.txt" --perturb-dc-uv -1 --perturb-seed 3
refused refuse_negative
run "$M" train --params "$P" --codes-out "$TMP/x.txt" --perturb-noise-uv 1001 --perturb-seed 3
refused refuse_beyond_1mV
run "$M" perturb --params "$P" --out "$TMP/x.txt" --perturb-noise-uv 0 --perturb-seed 3
refused refuse_nothing_drawn
run "$M" perturb --params "$P" --out "$TMP/x.txt" --perturb-noise-uv 1 --perturb-seed -2
refused refuse_bad_seed
run "$M" perturb --params "$TMP/none.txt" --out "$TMP/x.txt" --perturb-noise-uv 1 --perturb-seed 3
refused refuse_missing_params
head -c 20000 "$P" > "$TMP/cut.txt"
run "$M" perturb --params "$TMP/cut.txt" --out "$TMP/x.txt" --perturb-noise-uv 1 --perturb-seed 3
refused refuse_garbled_params
run "$M" perturb --params "$P" --out "$TMP/nodir/x.txt" --perturb-noise-uv 1 --perturb-seed 3
refused refuse_unwritable_out

echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ]
