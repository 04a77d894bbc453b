demux_path bench: PRBS7 through the lane's slicers into the demux, clocked by the lane's real clock path
* The demux (cells/demux.spice) on the lane's real clock path and fed by the lane's real slicers, as
* cells/lane.spice wires them; its figures are PRBS7 bits at the demux's words. Only the ports of the
* blocks are read (ck, ckb, ck250, qe, qo, qx, w0..w7 are top-level nets here), no inner node.
* Clock: the forwarded 1 GHz clock of benches/char/clk.sp (0..VDD, 67 ps 0-100% ramps, rising from
* 0.2 ns) through 100 ohm into the clock's sst_drv, the matched clock trace of ch_25mm (the three
* data lines idle at '1' through 50 ohm), rx_term at every pad; then clk_rx (self-referenced, its
* reference started at the pad's running mean by the .ic of benches/lane.sp), clk_dly at cd = 16
* (static register levels), clk_buf; vbn, vcms from bias_gen. rstb is held low and released at 3 ns
* through 1 kohm, as in the lane bench, so that ck250 and the words come when they come there.
* Data: PRBS7 at 2 Gb/s (x^7+x^6+1, seed all ones, the sequence of build/tools/prbs_pwl), +/-100 mV
* differential about vcms, 120 ps 0-100% ramps, each side a bench source behind 420 ohm (the summer's
* RL) with the summer's 16 fF of wire: ~85 ps 20-80% at the slicers, which see it through their own
* input capacitance. Into the lane's three slicers: even on ck, odd on ckb, error on ck with its
* threshold pins at vcms (the ladder's static level; es low). Each slicer's q drives its demux pin
* (qe, qo, qx), qb is open, as in the lane.
* Loads: the lane's: 20 fF of wire on ck and on ckb (cells/lane.spice) beside the three slicers and
* the demux; the demux's 150 fF output wires and clk_buf's ck125 wire are inside those cells.
* Run 0 (5.5 ns, rstb low, data at tdat = 0): the phase of ck's rising crossing of VDD/2 after 4 ns
* (ck_phase_ps, modulo 1 ns) and the data's crossing at the slicers (sump = sumn) after 3 ns; the
* data is then moved by tdat (data_delay_ps) so that its crossings at the slicers lie half a UI from
* each ck rising crossing, and so about half a UI from each ckb rising crossing (ckb rose 496 / 486 /
* 501 ps after ck at tt / ss_hot / ff_cold: ck's duty on this path is 48.9% at ss_hot). The slicers
* decide ~40 ps before their clock's crossing (slicer_aperture_ps of the model bench), well inside the
* +/-250 ps. node_delay_ps: the data's crossing at the slicers after the source's.
* Run 1 (76 ns, the lane bench's length): writes demux_path.txt (wrdata, one time column, names):
* ck, ckb, ck250, qe, qo, qx, sump, sumn, w0..w7.
* The post (signoff/gwafir.toml) reads it with build/tools/prbs_compare at VDD/2 of the corner:
*   - the slicers: qe and qo read 0.95 ns after each ck rising crossing (the middle of the 0.5 ns in
*     which both hold their decisions) after 5 edges, 64 two-bit words: slicer_bits_compared,
*     slicer_bit_errors, slicer_prbs_lag, which tell the bench's own data and phase from the demux's;
*   - the demux: w0..w7 on each ck250 falling crossing, as the lane and the controller read them,
*     after one word (loaded while the dividers start), 16 words: bits_compared, bit_errors,
*     prbs_lag (the rows demux_path_errors and demux_path_bits).
* Where nothing aligns (the best lag has more than 10% of its bits wrong) prbs_compare prints no
* figure and exits 1; the post then stops and fails, and with it the bench's rows at that corner: a
* failure with prbs_compare's count in the message, never a pass. The error words e0..e3 are not
* compared here: the demux bench checks their order (benches/demux.sp).
* Why a deck and not a command bench: signoff reads a deck's .include of the project's own files into
* the deck (it drops only the kit's models and cells and the listed cells' own definitions, which it
* supplies), so the channel comes in as in benches/fext.sp; the PRBS7 is typed in as three words,
* so no program writes a source at run time; and the post takes VDD from SIGNOFF_VDD. The .include
* lines of the cells serve a run by hand.
* Settings: KLU and device bypass, steps of at most 20 ps in both runs. Against steps of at most 10 ps
* (tt, kit cells extracted, signoff's deck run by hand): the same words bit for bit, ck 4 ps earlier
* in run 0, 12% more CPU.
* Cost (signoff sim --corner tt,ss_hot,ff_cold -j 3, kit cells extracted, an 8-core machine at a load
* of 5-8): 724 CPU-s for the three corners, 4.5 minutes of wall; ~7,000 time points in run 1; 1.2 GB
* a run.
.include ../cells/sst_drv.spice
.include ../cells/rx_term.spice
.include ../cells/bias_gen.spice
.include ../cells/clk_rx.spice
.include ../cells/clk_dly.spice
.include ../cells/clk_buf.spice
.include ../cells/slicer.spice
.include ../cells/demux.spice
.include ../channel/ch_25mm.spice

* data: 2 Gb/s, +/-100 mV differential about vcms (amp a side), 120 ps 0-100% ramps from each bit
* boundary; tdat (the first boundary) is set by run 0, below (0 there)
.param ui=500p tedge=120p amp=0.05 tdat=0
.param trst=3n tstop=76n
* PRBS7 b[0..126] (x^7+x^6+1, seed all ones, b[0] first, as build/tools/prbs_pwl --text gives it) in
* three words: b[k] = bit k of P0 (k < 48), of P1 (bit k-48, k < 96) and of P2 (bit k-96)
.param P0=169494611239039 P1=208553180159787 P2=711423153
.func bit(P, k) {floor(P/pow(2,k)) - 2*floor(P/pow(2,k+1))}
.func pm(m) {(m < 48) ? (bit({P0}, m)) : ((m < 96) ? (bit({P1}, m-48)) : (bit({P2}, m-96)))}
.func prbs7(n) {pm(n - 127*floor(n/127))}
* level 0..1 at x bits after tdat: bit floor(x), ramping in from the bit before over tedge
.func lvl(x) {prbs7(floor(x)-1) + (prbs7(floor(x)) - prbs7(floor(x)-1))*min((x-floor(x))*{ui/tedge}, 1)}

* --- supplies as the lane's: vdd_ck the clock's driver, termination and path; vdd_rx the rest
Vck vdd_ck 0 {vdd}
Vrx vdd_rx 0 {vdd}

* --- the forwarded clock (benches/char/clk.sp): 0..VDD, 67 ps 0-100% ramps, rising from 0.2 ns,
* 1 ns period (a B source: the same waveform as that deck's PULSE, with no breakpoints), through
* 100 ohm into the clock's sst_drv, the clock trace of ch_25mm with the data lines idle at '1'
* through 50 ohm, rx_term at every pad
.func ck_wave(x) = x < 67p ? x / 67p : (x < 500p ? 1 : (x < 567p ? (567p - x) / 67p : 0))
Bcksrc cksrc 0 V = {vdd} * ck_wave(time - 0.2n - 1n * floor((time - 0.2n) / 1n))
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

* --- the lane's clock path (cells/lane.spice): clk_rx self-referenced, clk_dly at cd = 16 (register
* levels: cd4 high, the rest low), clk_buf; bias from bias_gen
Xbias vbn vcas vcm vcms vdd_rx 0 bias_gen
Xckrx pad_ck ckp ckn vbn vdd_ck 0 clk_rx
* clk_rx's self-reference starts at the clock pad's running mean (benches/lane.sp, benches/char/clk.sp)
.ic v(xckrx.ref)={0.795*vdd}
Xckdly ckp ckn cdp cdn vdd_ck 0 0 0 0 vbn vdd_ck 0 clk_dly
Xckbuf cdp cdn rstb ck ckb ck500 ck250 ck125 vdd_ck 0 clk_buf
* the lane's wire from clk_buf to the three slicers and the demux
Cw_ck ck 0 20f
Cw_ckb ckb 0 20f

* --- reset: low, released at trst after the clock path has started (1 kohm, 100 ps edge)
Vrst rsrc 0 PWL(0 0 {trst} 0 {trst+100p} {vdd})
Rrst rsrc rstb 1k

* --- the summing node: each side a bench source at vcms +/- amp behind 420 ohm (the summer's RL),
* with the summer's 16 fF of wire to the slicers (cells/summer.spice, Cw_sump)
Bdp sp 0 V = v(vcms) + {amp}*(2*lvl((time - {tdat})/{ui}) - 1)
Bdn sn 0 V = v(vcms) - {amp}*(2*lvl((time - {tdat})/{ui}) - 1)
Rdp sp sump 420
Rdn sn sumn 420
Cw_sump sump 0 16f
Cw_sumn sumn 0 16f

* --- the lane's slicers: even on ck, odd on ckb, error on ck (threshold pins at vcms, es low)
Xsle sump sumn vcms vcms 0 ck qe qeb vdd_rx 0 slicer
Xslo sump sumn vcms vcms 0 ckb qo qob vdd_rx 0 slicer
Xslx sump sumn vcms vcms 0 ck qx qxb vdd_rx 0 slicer

* --- the demux, its outputs on its own ~1 mm wires (inside the cell)
Xdmx qe qo qx ck ckb ck500 ck250 rstb w7 w6 w5 w4 w3 w2 w1 w0 e3 e2 e1 e0 vdd_rx 0 demux

.options klu bypass=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* --- run 0: the clock path's phase at ck and the summing node's delay, rstb low
save v(vdd_ck) v(ck) v(sp) v(sn) v(sump) v(sumn)
tran 5p 5.5n 0 20p
meas tran vsup avg v(vdd_ck) from=0.5n to=1n
let vhv = vsup/2
meas tran tck when v(ck)=$&vhv rise=1 td=4n
let ck_phase = tck - 1n*floor(tck/1n)
meas tran tsx when v(sp)=v(sn) cross=1 td=3n
meas tran tnx when v(sump)=v(sumn) cross=1 td=$&tsx
let node_delay = tnx - tsx
* with tdat = 0 every crossing of the data at the slicers lies at node_phase modulo a UI; move them
* to half a UI from each ck rising crossing (ckb's rising crossings, ~500 ps later, then fall half
* a UI from them too)
let node_phase = tnx - 500p*floor(tnx/500p)
let tdv = ck_phase + 250p - node_phase
let tdv = tdv - 500p*floor(tdv/500p)
let ck_phase_ps = ck_phase*1e12
let node_delay_ps = node_delay*1e12
let data_delay_ps = tdv*1e12
print ck_phase_ps node_delay_ps data_delay_ps
alterparam tdat = $&tdv
reset
* --- run 1: the words
save v(ck) v(ckb) v(ck250) v(qe) v(qo) v(qx) v(sump) v(sumn) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
tran 5p 76n 0 20p
wrdata demux_path.txt v(ck) v(ckb) v(ck250) v(qe) v(qo) v(qx) v(sump) v(sumn) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
rusage all
.endc
.end
