* demux: 1:8 data demux and 1:4 error demux to 250 MHz, one per lane, of kit standard cells.
* Driven by the even (qe, decided on ck rising), odd (qo, on ckb rising) and error (qx, on ck
* rising, even samples) slicers' SR-latch outputs, each valid ~150-250 ps after its clock edge
* until the next decision 1 ns later; clocks ck, ckb, ck500, ck250 from clk_buf.
* Drives w[7:0] and e[3:0] to gwafir_ctrl (~1 mm of met2).
* Budget (architecture sect. 3): setup/hold margin >= 50 ps at ss_hot inside the demux.
*
* Timing (ck rising edges at 0, 1, 2 ... ns; ckb rising at 0.5, 1.5 ... ns). The kit cells as laid
* out take 0.29-0.60 ns from clock to Q (dfrtp_1 here, ff_cold to ss / 1.71 V / -40 C), so no path
* here is a half cycle from flop to flop, and none carries a select fanned out to twelve cells:
*  - each slicer output is sampled in the middle of its 1 ns valid window: qe and qx on ckbi
*    (0.5 ns after their decision), qo on cki (0.5 ns after its decision);
*  - the ckbi samples reach the cki chains through a latch transparent while cki is high: the sample
*    has from its ckbi edge to cki's falling edge, a whole cycle, to arrive; the latch holds it
*    through cki's low half and the chain takes it on the next cki rising edge;
*  - three chains on cki: even E1..E4 (behind E0 and its latch), error X1..X4 (behind X0), odd O0..O4;
*  - the word register is 12 plain flops on cki gated once every 4 cycles by three clock gates whose
*    enable ldq is registered from ck500 and ck250: the enable has a whole cycle to reach the gates'
*    latches and fans out to three pins; the gated clocks lag cki by the gates' delay (0.17-0.33 ns),
*    less than a chain flop's clock to Q, so the word takes the chains as they were before that cki
*    edge (0.12-0.27 ns between the last gated edge and the first chain output to move);
*  - the register loads on the cki edge of the ck rising edge on which ck250 rises.
*  => w and e change 0.84 / 1.09 / 1.48 ns after that ck edge (ff_cold / tt / ss_hot, the demux_path
*     bench); sample them on ck250 falling (2 ns later).
*     In a word, w0 is the oldest bit and w7 the newest; w(2m) are even samples, w(2m+1) odd; e(m)
*     is the error sample taken with w(2m). The newest bit (w7) was decided 2.5 ns before the loading
*     ck edge, the oldest (w0) 6 ns before it: w(2m) = qe's bit kc-6+m, w(2m+1) = qo's bit kc-6+m,
*     e(m) = qx's bit kc-6+m, where qe's and qx's bit k is decided on ck edge k and qo's on ckb
*     edge k+1/2, and kc is the loading ck edge.
* Kit standard cells (sky130_fd_sc_hd) are instantiated by name; they are simulated from their
* extracted layouts (signoff/gwafir.toml).
.subckt demux qe qo qx ck ckb ck500 ck250 rstb w7 w6 w5 w4 w3 w2 w1 w0 e3 e2 e1 e0 vdd vss

* ---- local clock buffers: the same cell on ck and ckb so both pins load clk_buf alike
* (~4 fF each); cki drives 14 flops, two latches and the three clock gates (~70 fF with wire),
* ckbi 2 flops
Xbk ck vss vss vdd vdd cki sky130_fd_sc_hd__clkbuf_4
Xbkb ckb vss vss vdd vdd ckbi sky130_fd_sc_hd__clkbuf_4

* ---- even and error samples on ckbi, in the middle of qe's and qx's valid windows
XE0 ckbi qe rstb vss vss vdd vdd e0q sky130_fd_sc_hd__dfrtp_1
XX0 ckbi qx rstb vss vss vdd vdd x0q sky130_fd_sc_hd__dfrtp_1
* ---- into the cki chains: latches transparent while cki is high. e0q (ckbi's edge plus clock to Q)
* arrives >= 0.5 ns before cki falls and closes the latch, and changes again after that fall
XLE e0q cki vss vss vdd vdd e0l sky130_fd_sc_hd__dlxtp_1
XLX x0q cki vss vss vdd vdd x0l sky130_fd_sc_hd__dlxtp_1
* ---- chains on cki: E1/X1 take the latches, O0 samples qo directly
XE1 cki e0l rstb vss vss vdd vdd e1q sky130_fd_sc_hd__dfrtp_1
XE2 cki e1q rstb vss vss vdd vdd e2q sky130_fd_sc_hd__dfrtp_1
XE3 cki e2q rstb vss vss vdd vdd e3q sky130_fd_sc_hd__dfrtp_1
XE4 cki e3q rstb vss vss vdd vdd e4q sky130_fd_sc_hd__dfrtp_1
XX1 cki x0l rstb vss vss vdd vdd x1q sky130_fd_sc_hd__dfrtp_1
XX2 cki x1q rstb vss vss vdd vdd x2q sky130_fd_sc_hd__dfrtp_1
XX3 cki x2q rstb vss vss vdd vdd x3q sky130_fd_sc_hd__dfrtp_1
XX4 cki x3q rstb vss vss vdd vdd x4q sky130_fd_sc_hd__dfrtp_1
XO0 cki qo  rstb vss vss vdd vdd o0q sky130_fd_sc_hd__dfrtp_1
XO1 cki o0q rstb vss vss vdd vdd o1q sky130_fd_sc_hd__dfrtp_1
XO2 cki o1q rstb vss vss vdd vdd o2q sky130_fd_sc_hd__dfrtp_1
XO3 cki o2q rstb vss vss vdd vdd o3q sky130_fd_sc_hd__dfrtp_1
XO4 cki o3q rstb vss vss vdd vdd o4q sky130_fd_sc_hd__dfrtp_1

* ---- word strobe: ldn = !ck500 & !ck250 (counter state 0), sampled on cki, so ldq is high for the
* cki cycle in state 1 (ck500=1, ck250=0). ck500/ck250 change 0.41-0.87 ns after ck, so ldn settles
* >= 0.33 ns before the cki edge that samples it and moves >= 0.17 ns after it (cki's lag behind ck
* is part of both margins).
Xldn ck500 ck250 vss vss vdd vdd ldn sky130_fd_sc_hd__nor2_1
XLD cki ldn rstb vss vss vdd vdd ldq sky130_fd_sc_hd__dfrtp_1
* clock gates: each one's latch takes ldq while cki is low (ldq settles >= 0.33 ns before cki rises),
* so its clock pulses on the cki edge after ldq rises. Three dlclkp_4, four word flops each (~15 fF):
* one gate on all twelve (~45 fF) took 0.22 ns at ff_cold against the chains' 0.29 ns
Xgw0 cki ldq vss vss vdd vdd gck0 sky130_fd_sc_hd__dlclkp_4
Xgw1 cki ldq vss vss vdd vdd gck1 sky130_fd_sc_hd__dlclkp_4
Xgx cki ldq vss vss vdd vdd gckx sky130_fd_sc_hd__dlclkp_4

* ---- word register on the gated clocks: w0 oldest (e4q, o4q), w7 newest (o1q)
XR7 gck1 o1q rstb vss vss vdd vdd r7 sky130_fd_sc_hd__dfrtp_1
XR6 gck1 e1q rstb vss vss vdd vdd r6 sky130_fd_sc_hd__dfrtp_1
XR5 gck1 o2q rstb vss vss vdd vdd r5 sky130_fd_sc_hd__dfrtp_1
XR4 gck1 e2q rstb vss vss vdd vdd r4 sky130_fd_sc_hd__dfrtp_1
XR3 gck0 o3q rstb vss vss vdd vdd r3 sky130_fd_sc_hd__dfrtp_1
XR2 gck0 e3q rstb vss vss vdd vdd r2 sky130_fd_sc_hd__dfrtp_1
XR1 gck0 o4q rstb vss vss vdd vdd r1 sky130_fd_sc_hd__dfrtp_1
XR0 gck0 e4q rstb vss vss vdd vdd r0 sky130_fd_sc_hd__dfrtp_1
XQ3 gckx x1q rstb vss vss vdd vdd rx3 sky130_fd_sc_hd__dfrtp_1
XQ2 gckx x2q rstb vss vss vdd vdd rx2 sky130_fd_sc_hd__dfrtp_1
XQ1 gckx x3q rstb vss vss vdd vdd rx1 sky130_fd_sc_hd__dfrtp_1
XQ0 gckx x4q rstb vss vss vdd vdd rx0 sky130_fd_sc_hd__dfrtp_1

* ---- output buffers: buf_8 on each of the twelve ~1 mm met2 runs (~150 fF): into 150 fF it reached
* 0.855 V in 0.28 ns at ss / 1.71 V / -40 C where buf_2 (two HVT PMOS of W=1) took 0.93 ns (the kit's
* plain netlists, a scratch run); 7.0 fF on the register flop's Q, no load on a clock
Xbw7 r7 vss vss vdd vdd w7 sky130_fd_sc_hd__buf_8
Xbw6 r6 vss vss vdd vdd w6 sky130_fd_sc_hd__buf_8
Xbw5 r5 vss vss vdd vdd w5 sky130_fd_sc_hd__buf_8
Xbw4 r4 vss vss vdd vdd w4 sky130_fd_sc_hd__buf_8
Xbw3 r3 vss vss vdd vdd w3 sky130_fd_sc_hd__buf_8
Xbw2 r2 vss vss vdd vdd w2 sky130_fd_sc_hd__buf_8
Xbw1 r1 vss vss vdd vdd w1 sky130_fd_sc_hd__buf_8
Xbw0 r0 vss vss vdd vdd w0 sky130_fd_sc_hd__buf_8
Xbe3 rx3 vss vss vdd vdd e3 sky130_fd_sc_hd__buf_8
Xbe2 rx2 vss vss vdd vdd e2 sky130_fd_sc_hd__buf_8
Xbe1 rx1 vss vss vdd vdd e1 sky130_fd_sc_hd__buf_8
Xbe0 rx0 vss vss vdd vdd e0 sky130_fd_sc_hd__buf_8

* ---- wire loads (estimates, met1/met2 ~0.15 fF/um)
* slicer outputs: ~50 um of met2 from the slicers to the input flops
Cw_qe qe vss 7.5f
Cw_qo qo vss 7.5f
Cw_qx qx vss 7.5f
* local clock nets: cki ~250 um of met1 over 14 flops, two latches and the gate; ckbi ~30 um;
* each gated clock ~50 um over its four word flops
Cw_cki cki vss 37.5f
Cw_ckbi ckbi vss 4.5f
Cw_gck0 gck0 vss 7.5f
Cw_gck1 gck1 vss 7.5f
Cw_gckx gckx vss 7.5f
* the latches' outputs and the strobe: ~20 um each
Cw_e0l e0l vss 3f
Cw_x0l x0l vss 3f
Cw_ldq ldq vss 3f
* outputs: ~1 mm of met2 each to gwafir_ctrl
Cw_w7 w7 vss 150f
Cw_w6 w6 vss 150f
Cw_w5 w5 vss 150f
Cw_w4 w4 vss 150f
Cw_w3 w3 vss 150f
Cw_w2 w2 vss 150f
Cw_w1 w1 vss 150f
Cw_w0 w0 vss 150f
Cw_e3 e3 vss 150f
Cw_e2 e2 vss 150f
Cw_e1 e1 vss 150f
Cw_e0 e0 vss 150f
.ends demux
