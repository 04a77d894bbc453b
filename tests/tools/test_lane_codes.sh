#!/usr/bin/env bash
# Tests of the lane bench's readers of the model's codes file (benches/lane.sh --check-codes FILE) and
# parameter file (--check-params FILE, the keys the bench takes):
# a whole file is read back value by value (the FEXT trim ft with the rest), in any key order, with comments and blank lines; a
# missing, unknown or repeated key, a code out of range, a number that is not one, a line that is
# not `key = value`, and a missing file are refused (exit 2, a message, nothing on stdout).
# Prints one ok/FAIL line per case.
. "$(dirname "$0")/lib.sh"
LANE=$ROOT/benches/lane.sh
need "$LANE"

good() {
    cat <<'EOF'
# codes of the victim lane (test input written here)
c = 13
p = -4
fl = -2
fr = 3
ld = 7
cd = 22

t = 16
vr = 9
es = 0
skew_l_ui = 0.4375
skew_r_ui = -0.0625   # the right neighbour a sixteenth early
model_eye_mv = 171.5
model_bits = 127
ft = 2
EOF
}
# cr NAME: run the reader on $TMP/NAME.txt
cr() { run bash "$LANE" --check-codes "$TMP/$1.txt"; }
refused2() {  # like lib.sh's refused, with the reader's exit status 2
    if [ "$RC" -eq 2 ] && [ -n "$ERR" ] && [ -z "$OUT" ]; then ok "$1"
    else fail "$1" "want exit 2, a message and no output; got exit $RC, stdout '$OUT', stderr '$ERR'"; fi
}
want="c 13 p -4 fl -2 fr 3 ld 7 cd 22 t 16 vr 9 es 0 skew_l_ui 0.4375 skew_r_ui -0.0625 model_eye_mv 171.5 model_bits 127 ft 2"

good > "$TMP/good.txt"
cr good
if [ "$RC" -eq 0 ] && [ "$OUT" = "$want" ]; then ok "whole_file"; else fail "whole_file" "exit $RC: '$OUT' ($ERR)"; fi
# the same keys in the reverse order, CRLF line ends, +signs
good | grep -v '^#' | grep . | tac | sed 's/^c = 13/c = +13/; s/$/\r/' > "$TMP/reversed.txt"
cr reversed
if [ "$RC" -eq 0 ] && [ "$OUT" = "$want" ]; then ok "any_order"; else fail "any_order" "exit $RC: '$OUT' ($ERR)"; fi
# ends of the ranges are accepted
good | sed 's/^c = 13/c = -15/; s/^fr = 3/fr = 15/; s/^ld = 7/ld = 0/; s/^cd = 22/cd = 31/; s/^vr = 9/vr = 15/; s/^es = 0/es = 1/; s/^ft = 2/ft = 3/' > "$TMP/ends.txt"
cr ends
case $OUT in "c -15 p -4 fl -2 fr 15 ld 0 cd 31 t 16 vr 15 es 1 "*" ft 3") ok "range_ends" ;; *) fail "range_ends" "exit $RC: '$OUT' ($ERR)" ;; esac
good | sed 's/^ft = 2/ft = 0/' > "$TMP/ft0.txt"
cr ft0
case $OUT in *" model_bits 127 ft 0") ok "ft_0" ;; *) fail "ft_0" "exit $RC: '$OUT' ($ERR)" ;; esac

good | grep -v '^model_bits' > "$TMP/missing.txt";                   cr missing;   refused2 "missing_key"
good | sed 's/^vr = 9/vr = 9\nvr = 8/' > "$TMP/twice.txt";             cr twice;     refused2 "key_twice"
{ good; echo "cm = 3"; } > "$TMP/unknown.txt";                         cr unknown;   refused2 "unknown_key"
good | sed 's/^c = 13/c = 16/' > "$TMP/c16.txt";                       cr c16;       refused2 "c_above_15"
good | sed 's/^p = -4/p = -16/' > "$TMP/p16.txt";                      cr p16;       refused2 "p_below_-15"
good | sed 's/^ld = 7/ld = 16/' > "$TMP/ld16.txt";                     cr ld16;      refused2 "ld_above_15"
good | sed 's/^cd = 22/cd = 32/' > "$TMP/cd32.txt";                    cr cd32;      refused2 "cd_above_31"
good | sed 's/^t = 16/t = -1/' > "$TMP/tneg.txt";                      cr tneg;      refused2 "t_negative"
good | sed 's/^es = 0/es = 2/' > "$TMP/es2.txt";                       cr es2;       refused2 "es_2"
good | sed 's/^ft = 2/ft = 4/' > "$TMP/ft4.txt";                       cr ft4;       refused2 "ft_above_3"
good | sed 's/^ft = 2/ft = -1/' > "$TMP/ftneg.txt";                    cr ftneg;     refused2 "ft_negative"
good | grep -v '^ft' > "$TMP/noft.txt";                                cr noft;      refused2 "ft_missing"
good | sed 's/^ft = 2/ft = 2\nft = 2/' > "$TMP/ft2x.txt";             cr ft2x;      refused2 "ft_twice"
good | sed 's/^fl = -2/fl = -2.5/' > "$TMP/flfrac.txt";                cr flfrac;    refused2 "fl_not_integer"
good | sed 's/^skew_l_ui = 0.4375/skew_l_ui = 1.5/' > "$TMP/skew.txt"; cr skew;      refused2 "skew_beyond_1_ui"
good | sed 's/^model_eye_mv = 171.5/model_eye_mv = 17x1/' > "$TMP/eyeg.txt"; cr eyeg; refused2 "garbled_number"
good | sed 's/^model_bits = 127/model_bits = 0/' > "$TMP/bits0.txt";   cr bits0;     refused2 "model_bits_0"
good | sed 's/^ld = 7/ld 7/' > "$TMP/noeq.txt";                        cr noeq;      refused2 "no_equals"
good | sed 's/^ld = 7/ld = 7 8/' > "$TMP/twoval.txt";                  cr twoval;    refused2 "two_values"
good | sed 's/^ld = 7/ld =/' > "$TMP/noval.txt";                       cr noval;     refused2 "no_value"
cr none;                                                               refused2 "missing_file"
: > "$TMP/empty.txt"; cr empty;                                        refused2 "empty_file"

# --- the keys the bench takes from the model's parameter file (--check-params FILE)
params() {
    cat <<'EOF2'
# a parameter file's head (test input written here; the bench reads only these keys)
corner = ss_hot
vdd_v = 1.71
ui_ps = 500
slicer_aperture_ps = 31.5   # after ck's 50% rising edge
ladder_mv = 0 9.5 19
EOF2
}
cp_() { run bash "$LANE" --check-params "$TMP/$1.txt"; }
params > "$TMP/p_good.txt"; cp_ p_good
if [ "$RC" -eq 0 ] && [ "$OUT" = "corner ss_hot slicer_aperture_ps 31.5 tx_delays 0 none none" ]; then ok "params_read"
else fail "params_read" "exit $RC: '$OUT' ($ERR)"; fi
{ params; echo "tx_delay_v_ps = 185.8"; echo "tx_delay_n_ps = 12.0"; } > "$TMP/p_tx.txt"; cp_ p_tx
if [ "$RC" -eq 0 ] && [ "$OUT" = "corner ss_hot slicer_aperture_ps 31.5 tx_delays 1 185.8 12.0" ]; then ok "params_tx_delays"
else fail "params_tx_delays" "exit $RC: '$OUT' ($ERR)"; fi
{ params; echo "tx_delay_v_ps = 185.8"; } > "$TMP/p_tx1.txt";                  cp_ p_tx1;   refused2 "params_one_tx_delay"
params | grep -v aperture > "$TMP/p_noap.txt";                                 cp_ p_noap;  refused2 "params_no_aperture"
{ params; echo "slicer_aperture_ps = 30"; } > "$TMP/p_ap2.txt";                cp_ p_ap2;   refused2 "params_aperture_twice"
params | sed 's/^slicer_aperture_ps = 31.5/slicer_aperture_ps = 3x1/' > "$TMP/p_apg.txt"; cp_ p_apg; refused2 "params_aperture_garbled"
params | sed 's/^slicer_aperture_ps = 31.5/slicer_aperture_ps = 600/' > "$TMP/p_apu.txt"; cp_ p_apu; refused2 "params_aperture_beyond_ui"
params | sed 's/^ui_ps = 500/ui_ps = 400/' > "$TMP/p_ui.txt";                 cp_ p_ui;    refused2 "params_other_ui"
params | grep -v '^corner' > "$TMP/p_nocorner.txt";                            cp_ p_nocorner; refused2 "params_no_corner"
cp_ p_none;                                                                    refused2 "params_missing_file"
