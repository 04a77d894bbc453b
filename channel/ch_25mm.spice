* ch_25mm: 25 mm package channel, three coupled fine-line microstrips (left aggressor,
* victim, right aggressor) and a matched, uncoupled clock trace. Bench model, not IP.
* Ports: TX ends tl tv tr tc, RX ends rl rv rr rc, reference gnd.
* Lumped RLGC ladder, 25 pi segments of 1 mm (~6.1 ps each, well under the 30-50 ps edges);
* LTRA stalls and TXL/CPL have no valid AC here, hence lumped.
* Per mm, each data line:
*   R(f): 0.88 ohm DC in series with two R||L skin branches (0.8 ohm || 127.3 pH, corner 1 GHz;
*         2.8 ohm || 89.1 pH, corner 5 GHz), so R rises ~sqrt(f): ~1.6x DC at 1 GHz, ~3.5x at 5 GHz
*         (fine line: the loss at 1 GHz is mostly conductor loss)
*   L:    210 pH external (plus the skin branches' internal inductance, ~150 pH at 1 GHz)
*   C:    120 fF total; 12 fF of it through a 2.667 kohm series branch (dielectric loss,
*         tan(delta) ~0.02 at 1 GHz, time constant 32 ps)
*   coupling to each adjacent data line: Cm = 15 fF (Cm/C = 0.125), k = 0.42 on the external L;
*   inductive coupling dominates, so far-end crosstalk is negative for a rising aggressor.
*   The aggressors' outer sides see quiet lines: their Cm is part of their capacitance to gnd.
* Z0 ~50 ohm (~55 ohm lossless part at 1 GHz, complex with the loss), delay ~152 ps.
* DC resistance: data lines 22.0 ohm, clock 23.75 ohm (each end to end).
* Pad and ESD: 200 fF at each end of every line (plain capacitors: bench model).
* Figures, benches/channel.sp (this model; no kit device inside, so every corner gives the same):
*   victim S21 -2.98 dB at 1 GHz (clock -2.98 dB, 2.4 ps of phase apart), Rdc 22.0 ohm (clock 23.75),
*   FEXT at the victim's far end for a rising 40 ps aggressor step: -9.9% of the aggressor's
*   received swing (+1.1% after), NEXT +11.8% at the TX end (absorbed by the SST source there),
*   delay 161 ps, clock-to-aggressor arrival -0.6 ps; tools/pulse_check: 0.02% (pulse vs S21).
.subckt ch25_seg al av ar ac bl bv br bc gnd
* left aggressor: conductor loss = DC + two skin branches, then the external inductance
Rl_dc al xl1 0.88
Rl_s1 xl1 xl2 0.8
Ll_s1 xl1 xl2 127.3p
Rl_s2 xl2 xl3 2.8
Ll_s2 xl2 xl3 89.1p
Ll    xl3 bl  210p
Cl_a  al gnd 46.5f
Cl_b  bl gnd 46.5f
Rl_d  bl dl 2.667k
Cl_d  dl gnd 12f
* victim (two neighbours: less capacitance to ground, same total)
Rv_dc av xv1 0.88
Rv_s1 xv1 xv2 0.8
Lv_s1 xv1 xv2 127.3p
Rv_s2 xv2 xv3 2.8
Lv_s2 xv2 xv3 89.1p
Lv    xv3 bv  210p
Cv_a  av gnd 39f
Cv_b  bv gnd 39f
Rv_d  bv dv 2.667k
Cv_d  dv gnd 12f
* right aggressor
Rr_dc ar xr1 0.88
Rr_s1 xr1 xr2 0.8
Lr_s1 xr1 xr2 127.3p
Rr_s2 xr2 xr3 2.8
Lr_s2 xr2 xr3 89.1p
Lr    xr3 br  210p
Cr_a  ar gnd 46.5f
Cr_b  br gnd 46.5f
Rr_d  br dr 2.667k
Cr_d  dr gnd 12f
* clock: uncoupled; conductor terms x1.08 and external L 12.2 pH less, so that its loss and
* delay at 1 GHz match the victim's, which gives ~0.2 dB to its terminated neighbours
Rc_dc ac xc1 0.950
Rc_s1 xc1 xc2 0.864
Lc_s1 xc1 xc2 137.5p
Rc_s2 xc2 xc3 3.024
Lc_s2 xc2 xc3 96.2p
Lc    xc3 bc  197.8p
Cc_a  ac gnd 54f
Cc_b  bc gnd 54f
Rc_d  bc dc 2.667k
Cc_d  dc gnd 12f
* coupling between adjacent data lines: Cm/C = 0.125, k = 0.42 on the external inductance
Cm_lv_a al av 7.5f
Cm_lv_b bl bv 7.5f
Cm_vr_a av ar 7.5f
Cm_vr_b bv br 7.5f
K_lv Ll Lv 0.42
K_vr Lv Lr 0.42
.ends ch25_seg
.subckt ch_25mm tl tv tr tc rl rv rr rc gnd
X1 tl tv tr tc l1 v1 r1 c1 gnd ch25_seg
X2 l1 v1 r1 c1 l2 v2 r2 c2 gnd ch25_seg
X3 l2 v2 r2 c2 l3 v3 r3 c3 gnd ch25_seg
X4 l3 v3 r3 c3 l4 v4 r4 c4 gnd ch25_seg
X5 l4 v4 r4 c4 l5 v5 r5 c5 gnd ch25_seg
X6 l5 v5 r5 c5 l6 v6 r6 c6 gnd ch25_seg
X7 l6 v6 r6 c6 l7 v7 r7 c7 gnd ch25_seg
X8 l7 v7 r7 c7 l8 v8 r8 c8 gnd ch25_seg
X9 l8 v8 r8 c8 l9 v9 r9 c9 gnd ch25_seg
X10 l9 v9 r9 c9 l10 v10 r10 c10 gnd ch25_seg
X11 l10 v10 r10 c10 l11 v11 r11 c11 gnd ch25_seg
X12 l11 v11 r11 c11 l12 v12 r12 c12 gnd ch25_seg
X13 l12 v12 r12 c12 l13 v13 r13 c13 gnd ch25_seg
X14 l13 v13 r13 c13 l14 v14 r14 c14 gnd ch25_seg
X15 l14 v14 r14 c14 l15 v15 r15 c15 gnd ch25_seg
X16 l15 v15 r15 c15 l16 v16 r16 c16 gnd ch25_seg
X17 l16 v16 r16 c16 l17 v17 r17 c17 gnd ch25_seg
X18 l17 v17 r17 c17 l18 v18 r18 c18 gnd ch25_seg
X19 l18 v18 r18 c18 l19 v19 r19 c19 gnd ch25_seg
X20 l19 v19 r19 c19 l20 v20 r20 c20 gnd ch25_seg
X21 l20 v20 r20 c20 l21 v21 r21 c21 gnd ch25_seg
X22 l21 v21 r21 c21 l22 v22 r22 c22 gnd ch25_seg
X23 l22 v22 r22 c22 l23 v23 r23 c23 gnd ch25_seg
X24 l23 v23 r23 c23 l24 v24 r24 c24 gnd ch25_seg
X25 l24 v24 r24 c24 rl rv rr rc gnd ch25_seg
* pad and ESD, 200 fF at each end of every line
Cpad_tl tl gnd 200f
Cpad_tv tv gnd 200f
Cpad_tr tr gnd 200f
Cpad_tc tc gnd 200f
Cpad_rl rl gnd 200f
Cpad_rv rv gnd 200f
Cpad_rr rr gnd 200f
Cpad_rc rc gnd 200f
.ends ch_25mm
