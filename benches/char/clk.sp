* clk: the clock path's delay table for the model (clk_ps, cd = 0..31) and ckb_ps: the forwarded
* 1 GHz clock from its TX source through the SST driver, the matched channel trace, rx_term,
* clk_rx (self-referenced), clk_dly and clk_buf into the slicers' and the demux's clock pins.
* Body of a deck that benches/model.sh completes in the run folder (kit header and cells, the
* channel). Writes clk.txt (time, v(cksrc), v(ck), v(ckb)) for tools/clk_table.
* Source: the lane bench's clock source (PULSE 0..VDD, 67 ps 0-100% ramps, rising from 0.2 ns,
* 1 ns period) through 100 ohm into the clock's sst_drv on vdd_ck, then ch_25mm's clock trace; the
* three data lines are idle, held at '1' (VDD) through 50 ohm at their TX ends and terminated.
* clk_rx's self-reference starts at the pad's mean (the .ic of benches/lane.sp): the bench's ~100 ns
* could not settle its 52 ns low-pass from a stopped clock.
* Loads, as in cells/lane.spice: ck drives the even and error slicers' clock pins and the demux's ck
* buffer (kit clkbuf_4, cells/demux.spice, driving its ~27 flops: ~60 fF), ckb the odd slicer's and
* the demux's ckb buffer (2 flops: ~10 fF), with the lane's top-level wires. The slicers' inputs sit
* ~50 mV apart (vcm against vcms), so they decide at once as on data, never metastable.
* rstb is held low: the dividers rest in reset (ck and ckb do not depend on them).
* Codes: five slots of 4 ns hold cd = 0, 8, 16, 24, 31 (slot k starts at 2.5 + 4k ns, register-
* like 50 ps edges; slot 0 holds cd = 0 from t = 0). The edge measured in slot k is the source's
* rising edge at 3.2 + 4k ns, 0.7 ns after the code moved (the code nets of clk_dly, shared by its
* 24 stages, settle within that; a 0.2 ns wait left 25 ps errors after a change of bit 3 or 4); its
* ck edge leaves before the slot ends for any delay under 3.3 ns. Five codes, not 32: the clock
* path costs ~1.2 CPU-s a ns of transient (tt), and each code needs ~4 ns. The model bench
* fills the codes between by linear interpolation (clk_dly's stages carry binary-weighted
* identical unit loads, so the delay is smooth in the code; benches/clk_dly.sp measures all 32
* codes of the block alone).
Vck vdd_ck 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vcksrc cksrc 0 PULSE(0 {vdd} 0.2n 67p 67p 433p 1n)
Rckin cksrc ckin 100
Xdrv_ck ckin tc vdd_ck 0 sst_drv
Rtl vdd_rx tl 50
Rtv vdd_rx tv 50
Rtr vdd_rx tr 50
Xch tl tv tr tc pad_l pad_v pad_r pad_ck 0 ch_25mm
Xterm_v pad_v vdd_rx 0 rx_term
Xterm_l pad_l vdd_rx 0 rx_term
Xterm_r pad_r vdd_rx 0 rx_term
Xterm_ck pad_ck vdd_ck 0 rx_term
Xbias vbn vcas vcm vcms vdd_rx 0 bias_gen
Xckrx pad_ck ckp ckn vbn vdd_ck 0 clk_rx
.ic v(xckrx.ref)={0.795*vdd}
* cd: 0 (slot 0, to 6.5 ns), 8 (to 10.5), 16 (to 14.5), 24 (to 18.5), 31 (to 22.5)
Vcd4 cd4 0 PWL(0 0 10.5n 0 10.55n {vdd})
Vcd3 cd3 0 PWL(0 0 6.5n 0 6.55n {vdd} 10.5n {vdd} 10.55n 0 14.5n 0 14.55n {vdd})
Vcd2 cd2 0 PWL(0 0 18.5n 0 18.55n {vdd})
Vcd1 cd1 0 PWL(0 0 18.5n 0 18.55n {vdd})
Vcd0 cd0 0 PWL(0 0 18.5n 0 18.55n {vdd})
Xckdly ckp ckn cdp cdn cd4 cd3 cd2 cd1 cd0 vbn vdd_ck 0 clk_dly
Xckbuf cdp cdn 0 ck ckb ck500 ck250 ck125 vdd_ck 0 clk_buf
Cw_ck ck 0 20f
Cw_ckb ckb 0 20f
Xsle vcms vcm vcms vcms 0 ck qe qeb vdd_rx 0 slicer
Xslx vcms vcm vcms vcms 0 ck qx qxb vdd_rx 0 slicer
Xslo vcms vcm vcms vcms 0 ckb qo qob vdd_rx 0 slicer
Xbk ck 0 0 vdd_rx vdd_rx cki sky130_fd_sc_hd__clkbuf_4
Xbkb ckb 0 0 vdd_rx vdd_rx ckbi sky130_fd_sc_hd__clkbuf_4
Cki cki 0 60f
Ckbi ckbi 0 10f
.options klu reltol=1e-3 abstol=1e-10 vntol=1e-5
.tran 1p 22.6n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata clk.txt v(cksrc) v(ck) v(ckb)
.endc
