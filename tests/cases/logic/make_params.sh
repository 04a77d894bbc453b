#!/usr/bin/env bash
# Writes the logic bench's parameter sets (tests/cases/logic/*.txt) from one characterised tt
# parameter file, the params.txt that the `model` bench's characterisation step writes:
#   bash tests/cases/logic/make_params.sh build/signoff/gwafir.sim.model/spec/model/tt/params.txt "RUN"
# RUN names the run that made it (bench, corner, schematic or extracted), for the files' headers.
# With --reach-only it writes only the two reach sets, named after the input (NAME_tt.txt gives
# NAME_reach_tt.txt and NAME_within_tt.txt), from a parameter file that has its per-ft responses:
#   bash tests/cases/logic/make_params.sh --reach-only tests/cases/logic/real_tt.txt "RUN"
# Each output is the characterised file with its header, plus at most one edit, named in its header
# (and the FEXT trim's stand-in responses below, where the characterised file has no per-ft ones):
#   base_tt.txt      the characterised file as it is
#   reach_tt.txt     s_xl and s_xr (the FEXT through the victim's path) scaled by REACH_X times the
#                    largest of the FEXT taps' reach (both sides, every ft), so no code at any ft
#                    can cancel the coupling
#   within_tt.txt    s_xl and s_xr scaled by WITHIN_X times the smallest of the taps' reach (both
#                    sides, every ft): the coupling just within what the taps' full scale cancels
#                    at any ft (fext_reach must stay down at every skew)
#   clk16_tt.txt     clk_ps stretched about its code 0 to span 1.6 UI (DR4)
#   clk24_tt.txt     clk_ps stretched likewise to span 2.4 UI (DR4)
#   ladder19_tt.txt  ladder_mv scaled so that one ladder step is 1.9 cursor codes at c = 13 (DR21);
#                    a cursor code = peak of h_c x (g_c(14) - g_c(12)) / 2 / 2: dLev is the '1'
#                    level about the eye's centre, half the pulse's swing from '0' to '1' (the
#                    pulse h_c is that swing), so a code moves the level the loop sets by half of
#                    the pulse's change
#   ladderlow_tt.txt ladder_mv scaled by 0.2: dLev's top below the cursor's level at any c the
#                    loop allows, so LEVEL cannot settle (time-out case)
# While vref_gen has no trim (the characterised vref_mv holds 16 equal values), every set gets, as
# one more edit named in its header, the architecture's trim in its place: vref(vr) = vref(8) +
# 11.25 mV x (vr - 8) (sect. 3: about +/-90 mV in steps of at most 12 mV; a higher vr raises vref,
# as rtl/sslms.sv's VR_SIGN = +1 takes it), so that the offset loop has something to move.
# The FEXT trim ft (DR23): a characterised file with s_fl_0..3 and s_fr_0..3 passes them as they
# are. One with the single s_fl / s_fr of the first characterisation (taken at one ft) gets, as a
# generated stand-in named in every file's header, four responses derived from it by a time
# shift and a scale a code, the characterised one standing for ft = FT_CHAR:
#     s_fl_k(t) = a_k s_fl(t + FT_STEP_PS (k - FT_CHAR)),   a_k = 1 - FT_GAIN (k - FT_CHAR)
# (a higher ft a faster path: its R x MIM time constant smaller, so its response earlier and, a
# CR differentiator's output scaling with its time constant, smaller), likewise s_fr_k. The real
# per-ft responses come from the model bench's characterisation.
# The model binary (build/model/gwafir_model fext) gives the taps' reach (every ft).
set -euo pipefail
trap 'echo "make_params: failed at line $LINENO" >&2' ERR
mode=all
if [ "${1:-}" = "--reach-only" ]; then mode=reach; shift; fi
base=${1:?usage: make_params.sh [--reach-only] CHARACTERISED_TT_PARAMS "RUN"}
run=${2:?usage: make_params.sh [--reach-only] CHARACTERISED_TT_PARAMS "RUN"}
[ -f "$base" ] || { echo "make_params: $base: no such file" >&2; exit 1; }
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
model=$root/build/model/gwafir_model
REACH_X=2
WITHIN_X=0.9
FT_CHAR=1
FT_STEP_PS=25
FT_GAIN=0.12
[ -x "$model" ] || { echo "make_params: $model is not built" >&2; exit 1; }
grep -q '^corner *= *tt *$' "$base" || { echo "make_params: $base is not a tt parameter file" >&2; exit 1; }
per_ft=$(grep -cE '^[ \t]*s_f[lr]_[0-3][ \t]*=' "$base" || true)
single=$(grep -cE '^[ \t]*s_f[lr][ \t]*=' "$base" || true)
if [ "$per_ft" = 8 ] && [ "$single" = 0 ]; then ft_derive=0
elif [ "$per_ft" = 0 ] && [ "$single" = 2 ]; then ft_derive=1
else echo "make_params: $base has neither s_fl_0..3 and s_fr_0..3 nor one s_fl and one s_fr" >&2; exit 1; fi

# UI and grid, for the clock stretch and the cursor code
ui=$(awk -F= '$1 ~ /^ui_ps[ \t]*$/ { gsub(/[ \t]/, "", $2); print $2 }' "$base")
dt=$(awk -F= '$1 ~ /^dt_ps[ \t]*$/ { gsub(/[ \t]/, "", $2); print $2 }' "$base")

vref_flat=$(awk '/^[ \t]*vref_mv[ \t]*=/ { sub(/^[^=]*=/, ""); n = split($0, v, " ");
                   f = 1; for (i = 2; i <= n; i++) if (v[i] != v[1]) f = 0; print f }' "$base")
vref8=$(awk '/^[ \t]*vref_mv[ \t]*=/ { sub(/^[^=]*=/, ""); split($0, v, " "); print v[9] }' "$base")
header() {  # header OUT WHAT
    {
        echo "# gwafir logic-bench parameter set ($1), written by tests/cases/logic/make_params.sh"
        echo "# from a characterised tt parameter file: $run"
        echo "# edit: $2"
        if [ "$ft_derive" = 1 ]; then
            echo "# generated stand-in: s_fl_0..3 and s_fr_0..3 derived from the characterised s_fl, s_fr (taken at one ft, standing for ft = $FT_CHAR): s_fl_k(t) = a_k s_fl(t + $FT_STEP_PS ps (k - $FT_CHAR)), a_k = 1 - $FT_GAIN (k - $FT_CHAR); not characterised per ft"
        fi
        if [ "$vref_flat" = 1 ]; then
            echo "# edit: vref_mv, 16 equal values in the characterised file (vref_gen has no trim yet), replaced by the architecture's trim: vref(8) + 11.25 mV x (vr - 8)"
        fi
    } > "$here/$1"
}
# edit OUT WHAT AWK-PROGRAM: the characterised file's lines through the program (which gets the
# key in k and the values in v[1..n])
edit() {
    local out=$1 what=$2 prog=$3
    header "$out" "$what"
    awk -v REACH="$reach" -v RX="$REACH_X" -v REACH_LO="$reach_lo" -v WX="$WITHIN_X" \
        -v FTD="$ft_derive" -v FTC="$FT_CHAR" -v FTS="$FT_STEP_PS" -v FTG="$FT_GAIN" -v DT="$dt" -v VFLAT="$vref_flat" -v V8="$vref8" '
        function emit(   s, i) { s = k " ="; for (i = 1; i <= n; i++) s = s " " v[i]; print s }
        /^# gwafir logic-bench parameter set/ || /^# edit:/ { next }   # a logic-bench set'"'"'s own header
        /^[ \t]*#/ || /^[ \t]*$/ { print; next }
        {
            line = $0; sub(/#.*/, "", line)
            split(line, kv, "="); k = kv[1]; gsub(/[ \t]/, "", k)
            n = split(kv[2], v, " ")
            if (k == "vref_mv" && VFLAT == 1) for (i = 1; i <= n; i++) v[i] = sprintf("%.3f", V8 + 11.25 * (i - 9))
            if (FTD == 1 && (k == "s_fl" || k == "s_fr")) {
                # the stand-in responses at ft = 0..3: shifted by a whole number of samples
                sh = FTS / DT
                if (sh != int(sh)) { print "make_params: the ft step is not a whole number of dt" > "/dev/stderr"; exit 1 }
                for (f = 0; f < 4; f++) {
                    s = k "_" f " ="; a = 1 - FTG * (f - FTC); d = sh * (f - FTC)
                    for (i = 1; i <= n; i++) { j = i + d; if (j < 1) j = 1; if (j > n) j = n; s = s " " sprintf("%.6g", a * v[j]) }
                    print s
                }
                next
            }
            '"$prog"'
            emit()
        }' "$base" >> "$here/$out"
}

if [ "$mode" = reach ]; then
    [ "$ft_derive" = 0 ] || { echo "make_params: --reach-only takes a file with per-ft responses (s_fl_0..3, s_fr_0..3)" >&2; exit 1; }
    stem=$(basename "$base" .txt)
    [[ $stem == *_tt ]] || { echo "make_params: --reach-only takes a file named NAME_tt.txt" >&2; exit 1; }
    stem=${stem%_tt}
    "$model" fext --params "$base" > "$here/.reach.tmp"
else
reach=0; reach_lo=0    # not known before the base set is written (its edit uses neither)
edit base_tt.txt "none" ''
# the taps' reach at every ft, from the base set as written (the model refuses anything malformed)
"$model" fext --params "$here/base_tt.txt" > "$here/.reach.tmp"
fi
reach=$(awk '$1 ~ /^fext_reach_[lr]_ft[0-3]$/ { if ($3 > m) m = $3 } END { print m }' "$here/.reach.tmp")
reach_lo=$(awk '$1 ~ /^fext_reach_[lr]_ft[0-3]$/ { if (m == "" || $3 < m) m = $3 } END { print m }' "$here/.reach.tmp")
rm -f "$here/.reach.tmp"
[ -n "$reach" ] && [ -n "$reach_lo" ] || { echo "make_params: no reach from the model" >&2; exit 1; }
if [ "$mode" = reach ]; then
    edit "${stem}_reach_tt.txt" "s_xl and s_xr x $REACH_X x $reach (the taps' largest reach, every ft)" \
        'if (k == "s_xl" || k == "s_xr") for (i = 1; i <= n; i++) v[i] = sprintf("%.6g", v[i] * RX * REACH)'
    edit "${stem}_within_tt.txt" "s_xl and s_xr x $WITHIN_X x $reach_lo (the taps' smallest reach, every ft)" \
        'if (k == "s_xl" || k == "s_xr") for (i = 1; i <= n; i++) v[i] = sprintf("%.6g", v[i] * WX * REACH_LO)'
    for f in "${stem}_reach" "${stem}_within"; do
        "$model" fext --params "$here/${f}_tt.txt" > /dev/null || { echo "make_params: ${f}_tt.txt does not read" >&2; exit 1; }
    done
    echo "make_params: wrote ${stem}_reach_tt.txt and ${stem}_within_tt.txt in $here (reach $reach, smallest $reach_lo)"
    exit 0
fi
edit reach_tt.txt "s_xl and s_xr x $REACH_X x $reach (the taps' largest reach, every ft)" \
    'if (k == "s_xl" || k == "s_xr") for (i = 1; i <= n; i++) v[i] = sprintf("%.6g", v[i] * RX * REACH)'
edit within_tt.txt "s_xl and s_xr x $WITHIN_X x $reach_lo (the taps' smallest reach, every ft)" \
    'if (k == "s_xl" || k == "s_xr") for (i = 1; i <= n; i++) v[i] = sprintf("%.6g", v[i] * WX * REACH_LO)'
for span in 16 24; do
    edit clk${span}_tt.txt "clk_ps stretched about code 0 to span $((span / 10)).$((span % 10)) UI" \
        'if (k == "clk_ps") { s = v[32] - v[1]; for (i = 2; i <= n; i++) v[i] = sprintf("%.6g", v[1] + (v[i] - v[1]) * ('"$span"' / 10.0) * '"$ui"' / s) }'
done
code_mv=$(awk -v ui="$ui" -v dt="$dt" '
    /^[ \t]*s_c[ \t]*=/ { sub(/^[^=]*=/, ""); n = split($0, s, " ") }
    /^[ \t]*g_c[ \t]*=/ { sub(/^[^=]*=/, ""); split($0, g, " ") }
    END { L = int(ui / dt + 0.5); pk = 0
          for (i = 1; i <= n; i++) { h = s[i] - (i > L ? s[i - L] : 0); if (h > pk) pk = h }
          print pk * (g[15 + 15] - g[15 + 13]) / 2 / 2 }' "$base")
step_mv=$(awk '/^[ \t]*ladder_mv[ \t]*=/ { sub(/^[^=]*=/, ""); n = split($0, v, " "); print (v[n] - v[1]) / (n - 1) }' "$base")
scale=$(awk -v c="$code_mv" -v s="$step_mv" 'BEGIN { print 1.9 * c / s }')
edit ladder19_tt.txt "ladder_mv x $scale: one step ($step_mv mV) becomes 1.9 cursor codes ($code_mv mV a code at c = 13)" \
    'if (k == "ladder_mv") for (i = 1; i <= n; i++) v[i] = sprintf("%.6g", v[i] * '"$scale"')'
edit ladderlow_tt.txt "ladder_mv x 0.2" \
    'if (k == "ladder_mv") for (i = 1; i <= n; i++) v[i] = sprintf("%.6g", v[i] * 0.2)'
for f in base reach within clk16 clk24 ladder19 ladderlow; do
    "$model" fext --params "$here/${f}_tt.txt" > /dev/null || { echo "make_params: ${f}_tt.txt does not read" >&2; exit 1; }
done
echo "make_params: wrote base, reach, within, clk16, clk24, ladder19, ladderlow (_tt.txt) in $here (reach $reach, cursor code $code_mv mV, ladder step $step_mv mV)"
