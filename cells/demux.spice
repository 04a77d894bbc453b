* demux: 1:8 data demux and 1:4 error demux to 250 MHz, one per lane, of kit standard cells.
* Driven by the even (qe, decided on ck rising), odd (qo, on ckb rising) and error (qx, on ck
* rising, even samples) slicers' SR-latch outputs, each valid ~150-250 ps after its clock edge
* until the next decision 1 ns later; clocks ck, ckb, ck500, ck250 from clk_buf.
* Drives w[7:0] and e[3:0] to gwafir_ctrl (~1 mm of met2).
* Budget (architecture sect. 3): setup/hold margin >= 50 ps at ss_hot inside the demux.
*
* Timing (ck rising edges at 0, 1, 2 ... ns; ckb rising at 0.5, 1.5 ... ns):
*  - each slicer output is sampled in the middle of its 1 ns valid window: qe and qx on ckb
*    (0.5 ns after their decision), qo on ck (0.5 ns after its decision);
*  - the ckb-domain samples of qe and qx move to ck after half a cycle (clock-to-q ~0.30 ns plus
*    setup ~0.08 ns at ss_hot against 0.5 ns; the ck-side buffer's larger load only adds time);
*  - three 4-flop shift chains on ck (even E0..E3, odd O0..O3, error X0..X3);
*  - a word register on ck loads the chains when ld (registered from ck500, ck250) is high, i.e.
*    on the ck rising edge on which ck250 rises; w and e then hold for 4 ns.
*  => w and e change just after ck250 rises; sample them on ck250 falling (2 ns of setup and
*     hold for the user). In a word, w0 is the oldest bit and w7 the newest; w(2m) are even
*     samples, w(2m+1) odd; e(m) is the error sample taken with w(2m). The newest bit (w7) was
*     decided 1.5 ns before the loading ck edge, the oldest (w0) 5 ns before it.
* Kit standard cells (sky130_fd_sc_hd) are instantiated by name; the bench includes their netlists.
.subckt demux qe qo qx ck ckb ck500 ck250 rstb w7 w6 w5 w4 w3 w2 w1 w0 e3 e2 e1 e0 vdd vss

* ---- local clock buffers: the same cell on ck and ckb so both pins load clk_buf alike
* (~4 fF each); ckbi drives 2 flops, cki 27 flops (~60 fF with wire)
Xbk ck vss vss vdd vdd cki sky130_fd_sc_hd__clkbuf_4
Xbkb ckb vss vss vdd vdd ckbi sky130_fd_sc_hd__clkbuf_4

* ---- input samples in the middle of each slicer output's valid window
Xfe ckbi qe rstb vss vss vdd vdd qe1 sky130_fd_sc_hd__dfrtp_1
Xfx ckbi qx rstb vss vss vdd vdd qx1 sky130_fd_sc_hd__dfrtp_1
* ---- shift chains on ck: E0/X0 retime the ckb samples, O0 samples qo directly
XE0 cki qe1 rstb vss vss vdd vdd e0q sky130_fd_sc_hd__dfrtp_1
XE1 cki e0q rstb vss vss vdd vdd e1q sky130_fd_sc_hd__dfrtp_1
XE2 cki e1q rstb vss vss vdd vdd e2q sky130_fd_sc_hd__dfrtp_1
XE3 cki e2q rstb vss vss vdd vdd e3q sky130_fd_sc_hd__dfrtp_1
XO0 cki qo  rstb vss vss vdd vdd o0q sky130_fd_sc_hd__dfrtp_1
XO1 cki o0q rstb vss vss vdd vdd o1q sky130_fd_sc_hd__dfrtp_1
XO2 cki o1q rstb vss vss vdd vdd o2q sky130_fd_sc_hd__dfrtp_1
XO3 cki o2q rstb vss vss vdd vdd o3q sky130_fd_sc_hd__dfrtp_1
XX0 cki qx1 rstb vss vss vdd vdd x0q sky130_fd_sc_hd__dfrtp_1
XX1 cki x0q rstb vss vss vdd vdd x1q sky130_fd_sc_hd__dfrtp_1
XX2 cki x1q rstb vss vss vdd vdd x2q sky130_fd_sc_hd__dfrtp_1
XX3 cki x2q rstb vss vss vdd vdd x3q sky130_fd_sc_hd__dfrtp_1

* ---- word strobe, registered: ldn = !ck500 & !ck250 (counter state 0) is sampled on ck, so ld is
* high for the ck cycle in state 1 (ck500=1, ck250=0) and the word register loads on the ck edge on
* which ck250 rises. Registered because ld fans out to 12 mux selects (~70 fF): gated straight
* from the divider outputs it reached the word register too late at ss_hot (doc/failures.md).
* ck500/ck250 change ~0.56 ns after ck at ss_hot, so ldn has ~0.4 ns of setup; ~0.3 ns of hold
* at ff_cold.
Xldn ck500 ck250 vss vss vdd vdd ldn sky130_fd_sc_hd__nor2_1
XLD cki ldn rstb vss vss vdd vdd ldq sky130_fd_sc_hd__dfrtp_1
Xldb ldq vss vss vdd vdd ld sky130_fd_sc_hd__buf_4

* ---- word register: mux2 holds (A0 = own output) or loads (A1 = chain) on ld
Xm7 r7 o0q ld vss vss vdd vdd m7 sky130_fd_sc_hd__mux2_1
XR7 cki m7 rstb vss vss vdd vdd r7 sky130_fd_sc_hd__dfrtp_1
Xm6 r6 e0q ld vss vss vdd vdd m6 sky130_fd_sc_hd__mux2_1
XR6 cki m6 rstb vss vss vdd vdd r6 sky130_fd_sc_hd__dfrtp_1
Xm5 r5 o1q ld vss vss vdd vdd m5 sky130_fd_sc_hd__mux2_1
XR5 cki m5 rstb vss vss vdd vdd r5 sky130_fd_sc_hd__dfrtp_1
Xm4 r4 e1q ld vss vss vdd vdd m4 sky130_fd_sc_hd__mux2_1
XR4 cki m4 rstb vss vss vdd vdd r4 sky130_fd_sc_hd__dfrtp_1
Xm3 r3 o2q ld vss vss vdd vdd m3 sky130_fd_sc_hd__mux2_1
XR3 cki m3 rstb vss vss vdd vdd r3 sky130_fd_sc_hd__dfrtp_1
Xm2 r2 e2q ld vss vss vdd vdd m2 sky130_fd_sc_hd__mux2_1
XR2 cki m2 rstb vss vss vdd vdd r2 sky130_fd_sc_hd__dfrtp_1
Xm1 r1 o3q ld vss vss vdd vdd m1 sky130_fd_sc_hd__mux2_1
XR1 cki m1 rstb vss vss vdd vdd r1 sky130_fd_sc_hd__dfrtp_1
Xm0 r0 e3q ld vss vss vdd vdd m0 sky130_fd_sc_hd__mux2_1
XR0 cki m0 rstb vss vss vdd vdd r0 sky130_fd_sc_hd__dfrtp_1
Xn3 rx3 x0q ld vss vss vdd vdd n3 sky130_fd_sc_hd__mux2_1
XQ3 cki n3 rstb vss vss vdd vdd rx3 sky130_fd_sc_hd__dfrtp_1
Xn2 rx2 x1q ld vss vss vdd vdd n2 sky130_fd_sc_hd__mux2_1
XQ2 cki n2 rstb vss vss vdd vdd rx2 sky130_fd_sc_hd__dfrtp_1
Xn1 rx1 x2q ld vss vss vdd vdd n1 sky130_fd_sc_hd__mux2_1
XQ1 cki n1 rstb vss vss vdd vdd rx1 sky130_fd_sc_hd__dfrtp_1
Xn0 rx0 x3q ld vss vss vdd vdd n0 sky130_fd_sc_hd__mux2_1
XQ0 cki n0 rstb vss vss vdd vdd rx0 sky130_fd_sc_hd__dfrtp_1

* ---- output buffers: buf_8 on each of the twelve ~1 mm met2 runs (~150 fF). The words are read
* from 1 ns after the loading ck edge (the lane samples them on ck250 falling, 2 ns after it, with
* 1 ns of margin either side). buf_2 pulls up through two HVT PMOS of W=1: 0.80 V 1 ns after the
* load at ss / 1.71 V / -40 C, 11 bits wrong in the demux bench there (doc/crossed.md); buf_8 has
* eight: 0 bits wrong there (benches/demux.sp, corner x_ss_cold). Cost a buffer: 15.0 um^2 against
* 5.0 (the kit's Liberty area), 7.0 fF on the register flop's Q against 1.7 fF, no load on ck or
* ckb (the buffers hang on the register outputs); ~2.5 uA more a buffer at PRBS activity, ~0.03 mA
* for twelve (scratch run at tt, one buffer into 150 fF toggling every 8 ns: buf_2 17.7 uA, buf_8
* 20.2 uA; to 0.855 V in 585 and 189 ps, at ss / 1.71 V / -40 C in 926 and 283 ps).
* The demux draws 0.88 mA at tt in benches/demux.sp (demux_ma, its own supply, PRBS on every input).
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
* local clock nets: cki ~300 um of met1 over 27 flops, ckbi ~30 um
Cw_cki cki vss 45f
Cw_ckbi ckbi vss 4.5f
* strobe: ~150 um of met1 to 12 muxes
Cw_ld ld vss 22f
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
