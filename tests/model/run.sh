#!/usr/bin/env bash
# Tests of the model's measurements (build/model/gwafir_model): known pulses give known eyes,
# margins, FEXT reach and lag, and error rates, tight enough to catch a factor of 2, a swapped sign
# or a swapped edge; a missing or garbled parameter or codes file fails. Every parameter file here
# is written by this script (gen_params below): ideal ramps and Gaussian bumps, not a corner.
# Prints one ok/FAIL line a case and "N passed, M failed"; exit non-zero if any failed.
# MODEL=path overrides build/model/gwafir_model.
# The case helpers (ok, fail, run, check, refused) and ROOT and TMP come from tests/tools/lib.sh.
. "$(dirname "$0")/../tools/lib.sh"
M=${MODEL:-$ROOT/build/model/gwafir_model}
if [ ! -x "$M" ]; then
    echo "FAIL setup: $M is not built (make -C model)"
    echo "0 passed, 1 failed"
    exit 1
fi

# gen_params FILE [VAR=VALUE ...]: a parameter file, 5 ps grid, 4 UI of response (400 points).
#   s_c: A (mV) rising linearly over 100 ps from TD, plus POST more from TD + 500 (a post-cursor)
#   s_p: PA rising over 100 ps from TD + 500 (taken at ld_ref = 8)
#   s_x*: XA * exp(-((t - XT)/XW)^2) (FEXT bump, XW 60; s_xr with XAR, XTR where given), s_f*_k: FA * exp(-((t - FT - FSH (k - 2))/60)^2)
#   at FEXT trim ft = k (FSH 0: the four alike; ft 2, the reset value, at FT; their width FW, 60)
#   levels: y0_c = -A/2 + YS, y1_c = +A/2 + YS (YS 0), yoff 0; vref 11 mV a trim code, rising; g tables linear (k/15); ladder 10 mV a code;
#   clk(cd) = CLK0 + 25 cd (CLK0 300); ckb = CKB; aperture 0; sigma SIG
gen_params() {
    local f=$1; shift
    awk -v A=200 -v TD=300 -v POST=0 -v PA=0 -v XA=-25 -v XT=300 -v FA=50 -v FT=300 -v CKB=500 \
        -v SIG=0 -v D9=509 -v XW=60 -v CLK0=300 -v YS=0 -v FSH=0 -v XAR= -v XTR= -v FW=60 "$@" 'BEGIN {
        n = 400; dt = 5
        print "# test parameters written by tests/model/run.sh (ideal shapes, not a corner)"
        print "corner = tt"; print "vdd_v = 1.8"; print "ui_ps = 500"; print "dt_ps = 5"; print "n_resp = " n
        line("s_c", 0); line("s_p", 1); line("s_xl", 2); line("s_xr", 4)
        for (f = 0; f < 4; f++) { line("s_fl_" f, 3, f); line("s_fr_" f, 3, f) }
        print "y0_c_mv = " (-A / 2 + YS); print "y1_c_mv = " (A / 2 + YS)
        print "y0_p_mv = -50"; print "y1_p_mv = 50"; print "yoff_mv = 0"
        print "pad_lo_mv = 1060"; print "pad_hi_mv = 1800"
        s = "vref_mv ="; for (v = 0; v < 16; v++) s = s " " (1425 + 11 * (v - 8)); print s
        split("g_c g_p g_fl g_fr", gn, " ")
        for (q = 1; q <= 4; q++) { s = gn[q] " ="; for (k = -15; k <= 15; k++) s = s " " (k / 15); print s }
        s = "dly_ps ="; for (l = 0; l < 16; l++) s = s " " (l == 9 ? D9 : 500 + (l - 8)); print s
        print "ld_ref = 8"
        s = "clk_ps ="; for (c = 0; c < 32; c++) s = s " " (CLK0 + 25 * c); print s
        print "ckb_ps = " CKB
        s = "ladder_mv ="; for (t = 0; t < 32; t++) s = s " " (10 * t); print s
        print "slicer_aperture_ps = 0"; print "slicer_sigma_mv = " SIG
    }
    function ramp(t, t0) { x = (t - t0) / 100; return x < 0 ? 0 : (x > 1 ? 1 : x) }
    function line(name, kind, ft,   s, k, t, v) {
        s = name " ="
        for (k = 0; k < n; k++) {
            t = k * dt
            if (kind == 0) v = A * ramp(t, TD) + POST * ramp(t, TD + 500)
            else if (kind == 1) v = PA * ramp(t, TD + 500)
            else if (kind == 2) v = XA * exp(-((t - XT) / XW) ^ 2)
            else if (kind == 4) v = (XAR == "" ? XA : XAR) * exp(-((t - (XTR == "" ? XT : XTR)) / XW) ^ 2)
            else v = FA * exp(-((t - FT - FSH * (ft - 2)) / FW) ^ 2)
            s = s " " sprintf("%.6f", v)
        }
        print s
    }' > "$f"
}
# gen_codes FILE c p fl fr ld cd [skew_ui [ft]]
gen_codes() {
    printf 'c = %s\np = %s\nfl = %s\nfr = %s\nld = %s\ncd = %s\nft = %s\nt = 16\nvr = 8\nes = 0\nskew_l_ui = %s\nskew_r_ui = %s\n' \
        "$2" "$3" "$4" "$5" "$6" "$7" "${9:-2}" "${8:-0}" "${8:-0}" > "$1"
}

P=$TMP/p.txt
gen_params "$P"
gen_codes "$TMP/c15.txt" 15 0 0 0 8 12

# --- eyes of known pulses
# A 200 mV cursor, flat for 400 ps between 100 ps ramps, no ISI: height 200 mV; the opening is
# positive where the rising ramp passes half way (350 ps) until the falling one does (850 ps):
# 0.99 UI on the 5 ps grid. The FEXT bumps of the neighbours (A -25, taps 0) are switched off here.
gen_params "$TMP/q.txt" -v XA=0 -v FA=0 2>/dev/null
run "$M" eye --params "$TMP/q.txt" --codes "$TMP/c15.txt" --bits 127
check eye_ideal_pulse model_eye_mv 200 0.5 model_eye_width_ui 0.99 0.011
# the cursor at half gain (code 7 of a linear table: 7/15): 93.3 mV, catches a lost or doubled gain
gen_codes "$TMP/c7.txt" 7 0 0 0 8 12
run "$M" eye --params "$TMP/q.txt" --codes "$TMP/c7.txt" --bits 127
check eye_code7 model_eye_mv 93.33 0.5
# a negative cursor code inverts the pulse: the eye is closed (height -200), not read as open
gen_codes "$TMP/cm15.txt" -15 0 0 0 8 12
run "$M" eye --params "$TMP/q.txt" --codes "$TMP/cm15.txt" --bits 127
check eye_negative_cursor model_eye_mv -200 0.5 model_eye_width_ui 0 0
# a post-cursor of +50 mV in the channel: the post tap at +15 with s_p = -50 cancels it (200),
# at -15 it doubles it (200 - 100 = 100): a swapped tap sign shows
gen_params "$TMP/isi.txt" -v XA=0 -v FA=0 -v POST=50 -v PA=-50
gen_codes "$TMP/pp.txt" 15 15 0 0 8 12
run "$M" eye --params "$TMP/isi.txt" --codes "$TMP/pp.txt" --bits 127
check eye_post_cancels model_eye_mv 200 0.5
gen_codes "$TMP/pm.txt" 15 -15 0 0 8 12
run "$M" eye --params "$TMP/isi.txt" --codes "$TMP/pm.txt" --bits 127
check eye_post_doubles model_eye_mv 100 0.5
# the delay line: ld = 9 delays the post tap by dly(9) - dly(8) = 500 ps more, onto the second
# post-cursor: the first (+50) is left and the tap adds -50 a bit later: 200 - 50 - 50 = 100
gen_params "$TMP/isi9.txt" -v XA=0 -v FA=0 -v POST=50 -v PA=-50 -v D9=1000
gen_codes "$TMP/pp9.txt" 15 15 0 0 9 12
run "$M" eye --params "$TMP/isi9.txt" --codes "$TMP/pp9.txt" --bits 127
check eye_delay_line model_eye_mv 100 0.5

# --- margin about the data threshold at the sampling phases (levels -100 / +100 mV)
# cd 12: clk 600 ps, both slicers in the flat top: 100 mV
run "$M" eye --params "$TMP/q.txt" --codes "$TMP/c15.txt" --bits 127
check margin_centre model_margin_mv 100 0.5
# cd 2: clk 350 ps, on the crossing: 0
gen_codes "$TMP/c15cd2.txt" 15 0 0 0 8 2
run "$M" eye --params "$TMP/q.txt" --codes "$TMP/c15cd2.txt" --bits 127
check margin_crossing model_margin_mv 0 0.5
# ckb 250 ps late (750): the odd slicer samples at 850 ps, on the crossing: 0 (the even is at 100)
gen_params "$TMP/ckb.txt" -v XA=0 -v FA=0 -v CKB=750
run "$M" eye --params "$TMP/ckb.txt" --codes "$TMP/c15.txt" --bits 127
check margin_odd_edge model_margin_mv 0 0.5

# a clock path 3 UI longer (clk(12) = 2100 ps, 600 ps into its bit three bits on): still the flat
# top, 100 mV, and on the crossing at cd 2 (1850 ps): 0 (the lag is searched over the whole delay)
gen_params "$TMP/long.txt" -v XA=0 -v FA=0 -v CLK0=1800
run "$M" eye --params "$TMP/long.txt" --codes "$TMP/c15.txt" --bits 127
check margin_long_clock model_margin_mv 100 0.5
run "$M" eye --params "$TMP/long.txt" --codes "$TMP/c15cd2.txt" --bits 127
check margin_long_clock_crossing model_margin_mv 0 0.5
run "$M" ber --params "$TMP/long.txt" --codes "$TMP/c15.txt"
check ber_long_clock log10_ber -544.96 0.1
# the other order: the even slicer on the crossing (cd 2, 350 ps), the odd one (ckb 750) at 600
gen_codes "$TMP/c15cd2.txt" 15 0 0 0 8 2
run "$M" eye --params "$TMP/ckb.txt" --codes "$TMP/c15cd2.txt" --bits 127
check margin_even_edge model_margin_mv 0 0.5

# --- neighbours: FEXT bumps (-25 mV, centred 300 ps after the aggressor's edge) at skew 0.5 UI
# land at 550 ps, in the cursor's flat top, where cd 10 samples (clk 550 ps). There an aggressor's
# pulse gives -25 (d[n]) + 25 (d[n-1]): -25 per rising edge, +25 per falling one. The worst '1'
# has both neighbours rising, the worst '0' both falling: margin 100 - 2 x 25 = 50 mV
# (a skew or sign slip moves it by 25 or more)
gen_params "$TMP/x.txt" -v FA=0
gen_codes "$TMP/x0.txt" 15 0 0 0 8 10 0.5
run "$M" eye --params "$TMP/x.txt" --codes "$TMP/x0.txt" --bits 127
check margin_fext_skew model_margin_mv 50 0.5
# the TX delays: the victim's source 100 ps from its pad, the neighbour's bench source 0: a pad skew
# of 0.3 UI is 250 ps between the sources, as above: margin 50
{ cat "$TMP/x.txt"; printf 'tx_delay_v_ps = 100\ntx_delay_n_ps = 0\n'; } > "$TMP/xd.txt"
gen_codes "$TMP/x03.txt" 15 0 0 0 8 10 0.3
run "$M" eye --params "$TMP/xd.txt" --codes "$TMP/x03.txt" --bits 127
check margin_fext_tx_delay model_margin_mv 50 0.5
# the other sign (victim 0, neighbour 100): 0.7 UI at the pads (350 ps) is 250 ps between the
# sources: margin 50 (a swapped difference would put them 450 ps apart, off the sampling phase)
{ cat "$TMP/x.txt"; printf 'tx_delay_v_ps = 0\ntx_delay_n_ps = 100\n'; } > "$TMP/xd2.txt"
gen_codes "$TMP/x07.txt" 15 0 0 0 8 10 0.7
run "$M" eye --params "$TMP/xd2.txt" --codes "$TMP/x07.txt" --bits 127
check margin_fext_tx_delay_other model_margin_mv 50 0.5
# at skew 0 the bumps sit at 300 ps, on the crossing, and not at 550: margin 100 there
gen_codes "$TMP/x00.txt" 15 0 0 0 8 10 0
run "$M" eye --params "$TMP/x.txt" --codes "$TMP/x00.txt" --bits 127
check margin_fext_no_skew model_margin_mv 100 0.5
# the taps cancel: s_f = +50 of the same shape, code +8 (g = 8/15): -25 + 26.67 = +1.67 a side
# left, margin 100 - 3.33 = 96.67; with the wrong sign (-8): -51.67 a side, margin -3.33
gen_params "$TMP/xf.txt"
gen_codes "$TMP/xf.c" 15 0 8 8 8 10 0.5
run "$M" eye --params "$TMP/xf.txt" --codes "$TMP/xf.c" --bits 127
check margin_fext_cancelled model_margin_mv 96.67 0.5
gen_codes "$TMP/xfw.c" 15 0 -8 -8 8 10 0.5
run "$M" eye --params "$TMP/xf.txt" --codes "$TMP/xfw.c" --bits 127
check margin_fext_wrong_sign model_margin_mv -3.33 0.5

# --- the worst skew: a wide FEXT bump (150 ps) 300 ps after the aggressor's edge hurts the eye
# most when it lands on the middle of the cursor's flat top (600 ps): s ~ 300 ps, 0.5625 or 0.625 UI
# on the 1/16 grid; 100 ps earlier in the response, s ~ 400 ps: 0.75 or 0.8125 (the worst is found
# wherever it lies in the sweep, not first or last)
gen_params "$TMP/w1.txt" -v FA=0 -v XW=150
run "$M" sweep --params "$TMP/w1.txt" --codes "$TMP/c15.txt"
check worst_skew_mid worst_skew_ui 0.594 0.035
gen_params "$TMP/w2.txt" -v FA=0 -v XW=150 -v XT=200
run "$M" sweep --params "$TMP/w2.txt" --codes "$TMP/c15.txt"
check worst_skew_late worst_skew_ui 0.781 0.035

# --- the logic bench's references (refs), all lanes on the codes given
# eye centre: with the ideal pulse every sampling phase is open but the crossing (350 ps + k UI):
# clk = 300 + 25 cd closes cd 2 and 22 only; the widest open run 3..21 has its centre at 12
run "$M" refs --params "$TMP/q.txt" --codes "$TMP/c15.txt"
check refs_eye_centre eye_centre_cd 12 0 nominal_vr 8 0
# 100 ps more clock delay closes cd 18 only: runs 0..17 and 19..31, the first the widest: 8
gen_params "$TMP/q4.txt" -v XA=0 -v FA=0 -v CLK0=400
run "$M" refs --params "$TMP/q4.txt" --codes "$TMP/c15.txt"
check refs_eye_centre_first_run eye_centre_cd 8 0
# the levels 15 mV above the threshold at vr 8; a code moves the summing node by
# -11 mV x 200/740 = -2.97 mV (a higher vref lowers y): vr 13 centres it (a sign slip gives 3)
gen_params "$TMP/ys.txt" -v XA=0 -v FA=0 -v YS=15
run "$M" refs --params "$TMP/ys.txt" --codes "$TMP/c15.txt"
check refs_nominal_vr nominal_vr 13 0
# the FEXT at the sampling phase (skew 0.5, cd 10): -25 mV bumps, the tap +50 of the same shape:
# best code +7 or +8 (g 0.467 or 0.533 against 0.5); a swapped sign would give -7 or -8
run "$M" refs --params "$TMP/xf.txt" --codes "$TMP/xf.c"
check refs_best_code best_sampled_code_l 7.5 0.5 best_sampled_code_r 7.5 0.5
# the logic bench's fext_best judgement (tolerance 0.25 mV rms). The -25 mV bumps: the tap's range
# removes far more than 0.25 mV, the reference tells codes apart (decisive) and the code is judged:
# fl 8 passes (best 7 or 8); 4 is four codes off and -8 has the wrong sign: both fail
run "$M" refs --params "$TMP/xf.txt" --codes "$TMP/xf.c" --fext-tol-mv 0.25
check refs_fext_judge_code fext_decisive_l 1 0 fext_best_ok_l 1 0
gen_codes "$TMP/xf4.c" 15 0 4 -8 8 10 0.5
run "$M" refs --params "$TMP/xf.txt" --codes "$TMP/xf4.c" --fext-tol-mv 0.25
check refs_fext_judge_code_off fext_decisive_l 1 0 fext_best_ok_l 0 0 fext_decisive_r 1 0 fext_best_ok_r 0 0
# bumps of -0.05 mV: at most ~0.05 mV to remove (not decisive) and the rms left is judged: fl 0
# leaves the bump alone (within 0.25 of the best), fl 5 adds 5/15 of the +50 mV tap (fails), and
# the same two codes the other way round on fr
gen_params "$TMP/xs.txt" -v XA=-0.05
gen_codes "$TMP/xs.c" 15 0 0 5 8 10 0.5
run "$M" refs --params "$TMP/xs.txt" --codes "$TMP/xs.c" --fext-tol-mv 0.25
check refs_fext_judge_rms fext_decisive_l 0 0 fext_best_ok_l 1 0 fext_decisive_r 0 0 fext_best_ok_r 0 0
gen_codes "$TMP/xs2.c" 15 0 5 0 8 10 0.5
run "$M" refs --params "$TMP/xs.txt" --codes "$TMP/xs2.c" --fext-tol-mv 0.25
check refs_fext_judge_rms_swapped fext_best_ok_l 0 0 fext_best_ok_r 1 0
run "$M" refs --params "$TMP/xs.txt" --codes "$TMP/xs.c" --fext-tol-mv zero;        refused refs_fext_tol_garbled
# the FEXT trim's reference (ft_refs): the FEXT's -25 mV bumps at 300 ps land on the samples
# (skew 0.5, cd 10); the taps' +25 mV bumps, each ft's 50 ps from the next. Only the ft whose tap
# is at 300 cancels them (code 15, nothing left); one 50 ps off reaches half (12.5 mV left at the
# samples). With ft 1 at 300 (FT 350, FSH 50) the best ft is 1, with ft 3 at 300 (FT 250) it is
# 3: unequal answers both ways round, whatever ft the codes carry
gen_params "$TMP/ft1.txt" -v FT=350 -v FSH=50 -v FA=25
gen_codes "$TMP/ft.c" 15 0 0 0 8 10 0.5 0
run "$M" refs --params "$TMP/ft1.txt" --codes "$TMP/ft.c"
check refs_best_ft_1 best_ft 1 0 ft1_fext_left_mv 0 0.05
gen_params "$TMP/ft3.txt" -v FT=250 -v FSH=50 -v FA=25
gen_codes "$TMP/ft.c" 15 0 0 0 8 10 0.5 3
run "$M" refs --params "$TMP/ft3.txt" --codes "$TMP/ft.c"
check refs_best_ft_3 best_ft 3 0
# the victim's eye at each ft, the taps at their best codes there: with FEXT and taps of one wide
# shape (width 400 ps) the aligned ft cancels it (200 mV, the quiet eye); 50 ps off leaves
# d x (the bump's slope), linear in d while d << 400 ps, so two steps off lose twice one step's
# loss. ft 1 aligned, then ft 3 (unequal answers both ways round; a swapped order or a loss
# doubled shows)
gen_params "$TMP/fte1.txt" -v FT=350 -v FSH=50 -v FA=25 -v XW=400 -v FW=400
gen_codes "$TMP/ft.c" 15 0 0 0 8 10 0.5 0
run "$M" refs --params "$TMP/fte1.txt" --codes "$TMP/ft.c"
l1=$(printf '%s\n' "$OUT" | awk '$1 == "ft0_eye_mv" { print 200 - $3 }')
check refs_eye_ft_1 best_ft_eye 1 0 ft1_eye_mv 200 0.05 ft3_eye_mv "$(awk -v l="${l1:-0}" 'BEGIN { print 200 - 2 * l }')" 0.3 ft2_eye_mv "$(awk -v l="${l1:-0}" 'BEGIN { print 200 - l }')" 0.1
gen_params "$TMP/fte3.txt" -v FT=250 -v FSH=50 -v FA=25 -v XW=400 -v FW=400
gen_codes "$TMP/ft.c" 15 0 0 0 8 10 0.5 3
run "$M" refs --params "$TMP/fte3.txt" --codes "$TMP/ft.c"
l1=$(printf '%s\n' "$OUT" | awk '$1 == "ft2_eye_mv" { print 200 - $3 }')
check refs_eye_ft_3 best_ft_eye 3 0 ft3_eye_mv 200 0.05 ft1_eye_mv "$(awk -v l="${l1:-0}" 'BEGIN { print 200 - 2 * l }')" 0.3

# --- FEXT reach, lag and what the best code leaves
# bumps -25 (FEXT) and +50 (tap) of the same shape: reach 2.00; lag 0; best code +7 or +8
# (g = 0.467 or 0.533 against the needed +0.5): 6.67% of the rms left
run "$M" fext --params "$P"
check fext_same_shape fext_reach_l 2 0.01 fext_lag_ps_l 0 0.1 fext_left_pct_l 6.67 0.1 fext_best_rms_code_l 7.5 0.5
# the tap 40 ps late: lag +40; 40 ps early: lag -40 (a swapped correlation shows as the other sign)
gen_params "$TMP/late.txt" -v FT=340
run "$M" fext --params "$TMP/late.txt"
check fext_tap_late fext_lag_ps_l 40 0.1 fext_lag_ps_r 40 0.1
gen_params "$TMP/early.txt" -v FT=260
run "$M" fext --params "$TMP/early.txt"
check fext_tap_early fext_lag_ps_l -40 0.1
# the FEXT trim: each ft's tap 50 ps later than the next (FSH -50: ft 3 at FT - 50 = 250 ps, ft 0
# at 400 ps) against the FEXT at 300: lag +100, +50, 0, -50 at ft 0..3 (ft 2, the reset value, in
# the plain lines); a swapped ft order shows as the lags reversed
gen_params "$TMP/ft.txt" -v FSH=-50
run "$M" fext --params "$TMP/ft.txt"
check fext_per_ft fext_lag_ps_l_ft0 100 0.1 fext_lag_ps_l_ft1 50 0.1 fext_lag_ps_l_ft2 0 0.1 fext_lag_ps_r_ft3 -50 0.1 fext_lag_ps_l 0 0.1 fext_left_pct_l_ft2 6.67 0.1
# a tap of half the FEXT's size: reach 0.5 (a factor of 2 either way shows)
gen_params "$TMP/small.txt" -v FA=12.5
run "$M" fext --params "$TMP/small.txt"
check fext_reach_half fext_reach_l 0.5 0.01

# the lane's weaker side in one line each (fext_left_pct the worse, fext_reach the smaller): the
# right FEXT at half size (reach 4.00 against the left's 2.00) and 40 ps late (more left than the
# left's 6.67%); then the sides swapped. Each answer must be the named side's own figure, and the
# reach 2.00 (a mean would give 3.00, a max 4.00)
gen_params "$TMP/xr.txt" -v XAR=-12.5 -v XTR=340
run "$M" fext --params "$TMP/xr.txt"
want=$(printf '%s\n' "$OUT" | awk '$1 == "fext_left_pct_r" { print $3 }')
check fext_worst_right fext_reach 2 0.01 fext_reach_r 4 0.01 fext_left_pct "${want:-none}" 0.001 fext_left_pct_l 6.67 0.1
gen_params "$TMP/xl.txt" -v XA=-12.5 -v XT=340 -v XAR=-25 -v XTR=300
run "$M" fext --params "$TMP/xl.txt"
want=$(printf '%s\n' "$OUT" | awk '$1 == "fext_left_pct_l" { print $3 }')
check fext_worst_left fext_reach 2 0.01 fext_reach_l 4 0.01 fext_left_pct "${want:-none}" 0.001 fext_left_pct_r 6.67 0.1

# --- statistical eye: levels +/-100 mV, sampled in the flat top, 2 mV noise: Q(50),
# log10 Q(50) = -544.96; jitter (8 ps rms) stays within the flat top. Twice the noise: Q(25), -137.6
run "$M" ber --params "$TMP/q.txt" --codes "$TMP/c15.txt"
check ber_known log10_ber -544.96 0.1
run "$M" ber --params "$TMP/q.txt" --codes "$TMP/c15.txt" --noise-mv 4
check ber_double_noise log10_ber -137.6 0.2
# on the crossing (cd 2) the rate is about one in four ('1' after '0' and '0' after '1' at 0 mV: 1/2
# each, a quarter of the bits): log10 ~ -0.6 (jitter moves it a little)
run "$M" ber --params "$TMP/q.txt" --codes "$TMP/c15cd2.txt"
check ber_crossing log10_ber -0.6 0.1

# --- the lanes' summing-node DC offsets (DR30): the draw and where it lands
# the draw: sum_sigma_mv = 10 over 60 seeds, 15 lanes each (the victim, lane 7, is held at 0):
# 900 draws, the sample sigma within 10 +/- 1.5 (its standard error is 0.24; 5 or 20 fail) and
# the mean within +/- 1.5 (0.33 standard error)
gen_params "$TMP/os.txt" -v XA=0 -v FA=0
{ cat "$TMP/os.txt"; echo "sum_sigma_mv = 10"; } > "$TMP/os10.txt"
{ cat "$TMP/os.txt"; echo "sum_sigma_mv = 20"; } > "$TMP/os20.txt"
{ cat "$TMP/os.txt"; echo "sum_sigma_mv = 0"; } > "$TMP/os0.txt"
: > "$TMP/draws.txt"
drawn=1
for sd in $(seq 1 60); do
    "$M" offsets --params "$TMP/os10.txt" --seed "$sd" > "$TMP/d.out" 2>/dev/null || { drawn=0; break; }
    awk '$1 ~ /^sum_os_mv_[0-9]+$/ && $1 != "sum_os_mv_7" { print $3 }' "$TMP/d.out" >> "$TMP/draws.txt"
done
if [ "$drawn" = 0 ]; then fail sum_os_sigma "offsets failed"
else
    st=$(awk '{ n++; s += $1; q += $1 * $1 } END { m = s / n; printf "%d %.4f %.4f", n, m, sqrt((q - n * m * m) / (n - 1)) }' "$TMP/draws.txt")
    read -r dn dm dsd <<< "$st"
    if [ "$dn" != 900 ]; then fail sum_os_sigma "$dn draws, want 900"
    elif ! awk -v m="$dm" -v s="$dsd" 'BEGIN { exit !(s >= 8.5 && s <= 11.5 && m >= -1.5 && m <= 1.5) }'; then
        fail sum_os_sigma "sigma $dsd mV, mean $dm mV over 900 draws; want 10 +/- 1.5 and 0 +/- 1.5"
    else ok sum_os_sigma; fi
fi
# the victim's is 0; a draw scales with sigma (20 mV: twice the 10 mV draw of the same seed, lane
# by lane); sigma 0 draws 0
run "$M" offsets --params "$TMP/os10.txt" --seed 5; o10=$OUT
run "$M" offsets --params "$TMP/os20.txt" --seed 5; o20=$OUT
check sum_os_victim sum_os_mv_7 0 0
if [ "$RC" -ne 0 ]; then fail sum_os_scale "exit $RC: $ERR"
elif paste <(printf '%s\n' "$o10" | grep '^sum_os_mv_') <(printf '%s\n' "$o20" | grep '^sum_os_mv_') |
     awk '{ d = $6 - 2 * $3; if (d < 0) d = -d; if (d > 2e-6) bad = 1; if ($3 != 0) nz++ } END { exit !(NR == 16 && !bad && nz == 15) }'
then ok sum_os_scale
else fail sum_os_scale "the 20 mV draws are not twice the 10 mV draws of seed 5"; fi
run "$M" offsets --params "$TMP/os0.txt" --seed 5
check sum_os_zero sum_os_mv_0 0 0 sum_os_mv_15 0 0
# a seed repeats bit for bit; another seed draws every lane but the victim otherwise; the slicers'
# draws are those of the same seed whatever the summing node's sigma (a stream of its own)
run "$M" offsets --params "$TMP/os10.txt" --seed 5; o10b=$OUT
run "$M" offsets --params "$TMP/os10.txt" --seed 6; o6=$OUT
if [ "$o10" = "$o10b" ] && [ -n "$o10" ]; then ok sum_os_seed_repeats
else fail sum_os_seed_repeats "seed 5 twice gave two draws"; fi
if paste <(printf '%s\n' "$o10" | grep '^sum_os_mv_') <(printf '%s\n' "$o6" | grep '^sum_os_mv_') |
   awk '$1 != "sum_os_mv_7" && $3 == $6 { same++ } END { exit !(NR == 16 && same == 0) }'
then ok sum_os_seed_differs
else fail sum_os_seed_differs "seeds 5 and 6 drew the same offset on some lane"; fi
if [ "$(printf '%s\n' "$o10" | grep '^slicer_os_mv_')" = "$(printf '%s\n' "$o20" | grep '^slicer_os_mv_')" ] &&
   [ "$(printf '%s\n' "$o10" | grep -c '^slicer_os_mv_')" = 48 ]
then ok sum_os_slicers_apart
else fail sum_os_slicers_apart "the slicers' draws moved with sum_sigma_mv"; fi
# where it lands: the victim's summing node. Levels -100 / +100 mV about the threshold at vr 8; an
# offset of +15 mV is undone by vref +55.5 mV (a code moves the node by -11 x 200/740 = -2.97 mV):
# vr 13; -15 mV: vr 3 (a lost sign gives the other, a doubled offset 15 or 0, a halved 10 or 6)
run "$M" refs --params "$TMP/q.txt" --codes "$TMP/c15.txt" --sum-os-mv 15
check sum_os_nominal_vr_up nominal_vr 13 0
run "$M" refs --params "$TMP/q.txt" --codes "$TMP/c15.txt" --sum-os-mv -15
check sum_os_nominal_vr_down nominal_vr 3 0
# the margin about the threshold (100 mV at cd 12) loses the offset on one side: 70 mV at +30
# and at -30 (the '0' side, then the '1' side); the eye's height keeps its 200 mV
run "$M" eye --params "$TMP/q.txt" --codes "$TMP/c15.txt" --bits 127 --sum-os-mv 30
check sum_os_margin_up model_margin_mv 70 0.5 model_eye_mv 200 0.5
run "$M" eye --params "$TMP/q.txt" --codes "$TMP/c15.txt" --bits 127 --sum-os-mv -30
check sum_os_margin_down model_margin_mv 70 0.5 model_eye_mv 200 0.5
# the logic bench's vr_inside on a training (the committed tt set, skew 0): +60 mV on lane 3 and
# -60 mV on lane 12, beyond vr's ~+/-26 mV of reach at the summing node, pin lane 3's vr at 15
# (a higher vref lowers the node) and lane 12's at 0, and the check names both, no other lane.
# Listed misses (listed_miss) on the same training: the failed check listed is printed MISS and
# counted in case_misses, not case_failures; a check listed but met (cd_step, met on every
# training) is a failure, the list being out of date.
cp "$ROOT/tests/cases/logic/real_tt.txt" "$TMP/real_tt.txt"
# far NAME LISTED-LINE LINE FAILURES MISSES: the training with `expect = vr_inside cd_step` and the
# case line LISTED-LINE (or none); stderr must hold LINE (an extended regex, the whole line) and
# stdout case_failures = FAILURES, case_misses = MISSES
far() {
    printf 'params = real_tt.txt\nskew_ui = 0\nsum_os_mv = 3 60\nsum_os_mv = 12 -60\nexpect = vr_inside cd_step\n%s\n' "$2" > "$TMP/far.case"
    run "$M" logic --case "$TMP/far.case"
    if [ "$RC" -ne 0 ]; then fail "$1" "exit $RC: $ERR"
    elif ! printf '%s\n' "$ERR" | grep -qxE "$3"; then
        fail "$1" "no line '$3' in: $(printf '%s\n' "$ERR" | grep -E '^(ok|FAIL|MISS) ')"
    elif ! printf '%s\n' "$OUT" | grep -qx "case_failures = $4" || ! printf '%s\n' "$OUT" | grep -qx "case_misses = $5"; then
        fail "$1" "not $4 failures and $5 misses: $OUT"
    else ok "$1"; fi
}
far vr_inside_rails '' 'FAIL vr_inside: on a rail: lane 3 vr 15 lane 12 vr 0' 1 0
far listed_miss_counted 'listed_miss = vr_inside' 'MISS vr_inside: on a rail: lane 3 vr 15 lane 12 vr 0 \(listed miss\)' 0 1
far listed_miss_met_fails 'listed_miss = cd_step' 'FAIL cd_step: .*listed as a miss but met.*' 2 0
# refused: a listed check the case does not expect, a skew index on a one-skew case, an unknown
# check, a check listed twice; on a `skews` case no index, one out of range, one twice, a garbled one
lm() {  # lm NAME SKEW-LINE LISTED-LINES
    printf 'params = p.txt\n%s\nexpect = cd_step\n%b\n' "$2" "$3" > "$TMP/lm.case"
    run "$M" logic --case "$TMP/lm.case";                      refused "$1"
}
lm case_listed_miss_not_expected 'skew_ui = 0' 'listed_miss = done'
lm case_listed_miss_index_one_skew 'skew_ui = 0' 'listed_miss = cd_step 3'
lm case_listed_miss_unknown_check 'skew_ui = 0' 'listed_miss = finished'
lm case_listed_miss_twice 'skew_ui = 0' 'listed_miss = cd_step\nlisted_miss = cd_step'
lm case_listed_miss_skews_no_index 'skews = 16' 'listed_miss = cd_step'
lm case_listed_miss_index_range 'skews = 16' 'listed_miss = cd_step 16'
lm case_listed_miss_index_twice 'skews = 16' 'listed_miss = cd_step 2 2'
lm case_listed_miss_index_garbled 'skews = 16' 'listed_miss = cd_step x'
# faults: a negative, garbled, out-of-range or two-valued sigma fails the file; so does a file
# without it asked for its draws, and a garbled --sum-os-mv
for bad in -1 10mV abc nan 1e9 "10 12"; do
    { cat "$TMP/os.txt"; echo "sum_sigma_mv = $bad"; } > "$TMP/osbad.txt"
    run "$M" offsets --params "$TMP/osbad.txt";                 refused "sum_sigma_bad_$(echo "$bad" | tr ' ' _)"
done
{ cat "$TMP/os10.txt"; echo "sum_sigma_mv = 10"; } > "$TMP/osrep.txt"
run "$M" offsets --params "$TMP/osrep.txt";                     refused sum_sigma_repeated
run "$M" offsets --params "$TMP/os.txt";                        refused sum_sigma_missing_for_offsets
run "$M" train --params "$TMP/osbad.txt" --codes-out "$TMP/x.txt"; refused sum_sigma_bad_train
run "$M" eye --params "$TMP/q.txt" --codes "$TMP/c15.txt" --bits 127 --sum-os-mv 3mV; refused sum_os_opt_garbled
printf 'params = p.txt\nsum_os_mv = 3\nexpect = done\n' > "$TMP/osl.case"
run "$M" logic --case "$TMP/osl.case";                          refused case_sum_os_no_lane
printf 'params = p.txt\nsum_os_mv = 16 7.5\nexpect = done\n' > "$TMP/osl2.case"
run "$M" logic --case "$TMP/osl2.case";                         refused case_sum_os_lane_range
printf 'params = p.txt\nsum_os_mv = 3 7.5\nsum_os_mv = 3 -7.5\nexpect = done\n' > "$TMP/osl3.case"
run "$M" logic --case "$TMP/osl3.case";                         refused case_sum_os_lane_twice
printf 'params = p.txt\nsum_sigma_mv = -2\nexpect = done\n' > "$TMP/osl4.case"
run "$M" logic --case "$TMP/osl4.case";                         refused case_sum_sigma_negative

# --- faults in the input: each must fail with a message and no figure
run "$M" eye --params "$TMP/none.txt" --codes "$TMP/c15.txt" --bits 127;            refused params_missing_file
grep -v '^ckb_ps' "$P" > "$TMP/m.txt"
run "$M" eye --params "$TMP/m.txt" --codes "$TMP/c15.txt" --bits 127;                refused params_missing_key
{ cat "$P"; echo "ckb_ps = 500"; } > "$TMP/r.txt"
run "$M" eye --params "$TMP/r.txt" --codes "$TMP/c15.txt" --bits 127;                refused params_repeated_key
{ cat "$P"; echo "clk_skew_ps = 3"; } > "$TMP/u.txt"
run "$M" eye --params "$TMP/u.txt" --codes "$TMP/c15.txt" --bits 127;                refused params_unknown_key
sed 's/^ckb_ps = 500/ckb_ps = 5O0/' "$P" > "$TMP/g.txt"
run "$M" eye --params "$TMP/g.txt" --codes "$TMP/c15.txt" --bits 127;                refused params_garbled_number
sed 's/^\(vref_mv = [^ ]* [^ ]* [^ ]*\) [^ ]*/\1/' "$P" > "$TMP/s.txt"
run "$M" eye --params "$TMP/s.txt" --codes "$TMP/c15.txt" --bits 127;                refused params_short_list
sed 's/^g_c = .*/g_c = 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 2/' "$P" > "$TMP/g15.txt"
run "$M" eye --params "$TMP/g15.txt" --codes "$TMP/c15.txt" --bits 127;              refused params_table_not_normalised
head -c 3000 "$P" > "$TMP/trunc.txt"
run "$M" eye --params "$TMP/trunc.txt" --codes "$TMP/c15.txt" --bits 127;            refused params_truncated
sed 's/^corner = tt/corner tt/' "$P" > "$TMP/nokey.txt"
run "$M" eye --params "$TMP/nokey.txt" --codes "$TMP/c15.txt" --bits 127;            refused params_line_without_equals
{ cat "$P"; echo "tx_delay_v_ps = 80"; } > "$TMP/tx1.txt"
run "$M" eye --params "$TMP/tx1.txt" --codes "$TMP/c15.txt" --bits 127;              refused params_one_tx_delay
grep -v '^cd' "$TMP/c15.txt" > "$TMP/cm.txt"
run "$M" eye --params "$P" --codes "$TMP/cm.txt" --bits 127;                         refused codes_missing_key
grep -v '^ft' "$TMP/c15.txt" > "$TMP/cmft.txt"
run "$M" eye --params "$P" --codes "$TMP/cmft.txt" --bits 127;                       refused codes_missing_ft
sed 's/^ft = 2/ft = 4/' "$TMP/c15.txt" > "$TMP/cft4.txt"
run "$M" eye --params "$P" --codes "$TMP/cft4.txt" --bits 127;                       refused codes_ft_out_of_range
# a parameter file of the first format (one s_fl, one s_fr) is refused with the reason
sed -e 's/^s_fl_0 =/s_fl =/' -e '/^s_fl_[123] =/d' "$P" > "$TMP/oldft.txt"
run "$M" eye --params "$TMP/oldft.txt" --codes "$TMP/c15.txt" --bits 127
if [ "$RC" -ne 0 ] && printf '%s' "$ERR" | grep -q 's_fl: replaced by s_fl_0..s_fl_3' && [ -z "$OUT" ]; then ok params_old_fext_key
else fail params_old_fext_key "exit $RC, stderr '$ERR', stdout '$OUT'"; fi
grep -v '^s_fr_2' "$P" > "$TMP/m3.txt"
run "$M" eye --params "$TMP/m3.txt" --codes "$TMP/c15.txt" --bits 127;               refused params_missing_ft_response
sed 's/^c = 15/c = 16/' "$TMP/c15.txt" > "$TMP/cr.txt"
run "$M" eye --params "$P" --codes "$TMP/cr.txt" --bits 127;                         refused codes_out_of_range
run "$M" eye --params "$P" --codes "$TMP/c15.txt" --bits 100;                        refused eye_too_few_bits
run "$M" eye --params "$P" --codes "$TMP/c15.txt";                                   refused eye_no_bits
run "$M" bogus;                                                                      refused unknown_subcommand
printf 'params = p.txt\nexpect = done finished\n' > "$TMP/bad.case"
run "$M" logic --case "$TMP/bad.case";                                               refused case_unknown_check
printf 'params = none.txt\nexpect = done\n' > "$TMP/nop.case"
run "$M" logic --case "$TMP/nop.case";                                               refused case_missing_params
printf 'params = p.txt\nexpect = fext_best\n' > "$TMP/notol.case"
run "$M" logic --case "$TMP/notol.case";                                             refused case_fext_best_without_tolerance
printf 'params = p.txt\nexpect = ft_best\n' > "$TMP/noftol.case"
run "$M" logic --case "$TMP/noftol.case";                                            refused case_ft_best_without_tolerance

echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$pass" -gt 0 ]
