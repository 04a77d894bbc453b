* clk: the clock path's delay table for the model (clk_ps, cd = 0..31) and ckb_ps: the forwarded
* 1 GHz clock from its TX source through the SST driver, the matched channel trace, rx_term,
* clk_rx (self-referenced), clk_dly and clk_buf into the slicers' and the demux's clock pins.
* Body of a deck that benches/model.sh completes in the run folder (kit header and cells, the
* channel, and the run's .param cd_code). Writes clk.txt (time, v(cksrc), v(ck), v(ckb)) for
* tools/clk_table.
* Source: the lane bench's clock source (PULSE 0..VDD, 67 ps 0-100% ramps, rising from 0.2 ns,
* 1 ns period) through 100 ohm into the clock's sst_drv on vdd_ck, then ch_25mm's clock trace; the
* three data lines are idle, held at '1' (VDD) through 50 ohm at their TX ends and terminated.
* clk_rx's self-reference starts at the pad's mean (the .ic of benches/lane.sp): the bench's ~100 ns
* could not settle its 52 ns low-pass from a stopped clock.
* Loads, as in cells/lane.spice: ck drives the even and error slicers' clock pins and the demux's ck
* buffer (kit clkbuf_4, cells/demux.spice, driving 14 flops, two latches and three clock gates:
* ~70 fF), ckb the odd slicer's and the demux's ckb buffer (2 flops: ~10 fF), with the lane's
* top-level wires. The slicers' inputs sit ~50 mV apart (vcm against vcms), so they decide at once
* as on data, never metastable.
* rstb is held low: the dividers rest in reset (ck and ckb do not depend on them).
* Code: cd is static (register levels) from t = 0, one code a transient, each from its own DC
* operating point. A code moved within a transient needs > 2 ns to settle (its code nets are shared
* by clk_dly's 24 stages: a move of bit 4 left the next edge 69 ps late and the one after 6 ps), so
* a transient of its own is cheaper than a settled slot. The deck's lines give the first code
* (.param cd_code) and the others (.csparam cd_more, cd_next1 .. cd_next<cd_more>); the others run
* in the same session after alterparam and reset (a fresh circuit, so no state of the last
* transient is carried), which reads and expands the kit and cells once: the waveforms are the
* same, bit for bit, as from sessions of their own (tt, cd = 0, 16, 31), in 27.4 CPU-s against
* 33-40 for three sessions at a load of ~11. clk.txt holds the first code, clk_cd<code>.txt each
* other one. The source's first rising edge (0.2 ns) pairs
* source and ck edges across whole periods; the second (1.2 ns) is measured, after the chain has
* carried one edge (at ss_hot and cd = 31 the first edge from the DC point came 86 ps later than
* the second). The run lasts 5.55 ns: the measured ck edge and the ckb edge after it (at ss_hot,
* cd = 31: 4.34 and 4.84 ns) fall inside. The model bench runs cd = 0, 16, 31 and fills the codes between by linear
* interpolation: a run costs ~10 CPU-s (tt, parse and operating point ~6), and clk_dly's stages
* carry binary-weighted identical unit loads, so its delay is smooth in the code (tt, runs of
* their own: the lines missed cd = 8 by 0.4 ps and cd = 24 by 2.7 ps; benches/clk_dly.sp measures
* all 32 codes of the block alone).
* Run time, cd = 0, 16, 31, CPU-s, one thread, schematic, tt / ss_hot / ff_cold:
*   17.3, 15.8, 13.8 / 9.6, 10.6, 11.7 / 18.5, 17.0, 15.5
* (a session each; this machine at a load of 8-10 on its 8 cores; the bench prints the run's CPU
* as char_cpu_s_clk).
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
* cd: static register levels
.func bitb(k, w) = floor(abs(k)/w) - 2*floor(abs(k)/(2*w))
Vcd4 cd4 0 {vdd*bitb(cd_code, 16)}
Vcd3 cd3 0 {vdd*bitb(cd_code, 8)}
Vcd2 cd2 0 {vdd*bitb(cd_code, 4)}
Vcd1 cd1 0 {vdd*bitb(cd_code, 2)}
Vcd0 cd0 0 {vdd*bitb(cd_code, 1)}
Xckdly ckp ckn cdp cdn cd4 cd3 cd2 cd1 cd0 vbn vdd_ck 0 clk_dly
Xckbuf cdp cdn 0 ck ckb ck500 ck250 ck125 vdd_ck 0 clk_buf
Cw_ck ck 0 20f
Cw_ckb ckb 0 20f
Xsle vcms vcm vcms vcms 0 ck qe qeb vdd_rx 0 slicer
Xslx vcms vcm vcms vcms 0 ck qx qxb vdd_rx 0 slicer
Xslo vcms vcm vcms vcms 0 ckb qo qob vdd_rx 0 slicer
Xbk ck 0 0 vdd_rx vdd_rx cki sky130_fd_sc_hd__clkbuf_4
Xbkb ckb 0 0 vdd_rx vdd_rx ckbi sky130_fd_sc_hd__clkbuf_4
Cki cki 0 70f
Ckbi ckbi 0 10f
.options reltol=1e-3 abstol=1e-10 vntol=1e-5
.tran 1p 5.55n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(cksrc) v(ck) v(ckb)
run
wrdata clk.txt v(cksrc) v(ck) v(ckb)
* the other codes (.csparam cd_more, cd_next1 .. cd_next<cd_more>), each from a fresh circuit
* (alterparam, reset) and its own operating point: clk_cd<code>.txt
let nmore = cd_more
set nm = "$&nmore"
set kk = 1
while $kk le $nm
  let cn = cd_next$kk
  set cc = "$&cn"
  alterparam cd_code = $cc
  reset
  save v(cksrc) v(ck) v(ckb)
  run
  wrdata clk_cd{$cc}.txt v(cksrc) v(ck) v(ckb)
  let kn = $kk + 1
  set kk = "$&kn"
end
.endc
