fext: the left neighbour's far-end crosstalk at the summing node and the left FEXT tap's answer to it (schematic)
* One 0 -> VDD step of the left aggressor's 50 ohm bench driver, its 50% crossing at the TX pad at
* t = 1 ns (40 ps 20-80% edge at the source), through the coupled 25 mm channel, the pads and the
* lane's front end, with the victim's SST driver and the right aggressor held at '0':
*   run 1 (fext_x.txt): cursor +15, p = fl = fr = 0: the FEXT through the victim's pad, rx_in and
*                       cursor multiplier (the model's s_xl);
*   runs 2-5 (fext_f0.txt .. fext_f3.txt): fl = +15, c = p = fr = 0, with the FEXT paths' corner
*                       trim at ft = 0, 1, 2, 3 (DR23): the left neighbour's rx_in, cr_diff, fext_amp
*                       and left FEXT multiplier (the model's s_fl_0 .. s_fl_3).
* Run 1 is taken once, at ft = 0: the trim sits in fext_amp, behind cr_diff, and changes the load
* that the neighbours' paths put on the victim's rx_in only through fext_amp's input: cr_diff's
* input load at 1 GHz reads 43.08 fF at ft = 0 and 43.10 fF at ft = 3 (benches/cr_diff.sp, tt).
* Each file holds time and v(sump) - v(sumn); build/tools/fext_fit subtracts the level before the
* step and prints, for each setting K, ftK_tap_reach, ftK_tap_lag_ps, ftK_best_code and
* ftK_fext_left_pct (rms over the 2 ns after the step; see tools/fext_fit.cpp), then best_ft (the
* setting that leaves the least, as the training would pick it on this FEXT) and that setting's
* fext_peak_mv, fext_rms_mv, tap_reach, tap_lag_ps and fext_left_pct, which the rows read.
* Figures (this bench, schematic, one aggressor step a run; fext_left_pct / tap_lag_ps / tap_reach):
*   first-built cr_diff (45 fF, 620 ohm):  tt 68.6% / 86 ps / 2.54   ss_hot 94.0% / 135 ps / 4.59
*                                          ff_cold 47.7% / 57 ps / 1.67
*   lead-lag cr_diff (R1 4.4 kohm) into the multiplier: tt 45.1% / 36 ps / 0.73 (code clips at +15)
*                                          ss_hot 63.4% / 61 ps / 1.45   ff_cold 67.3% / 16 ps / 0.44
*   lead-lag cr_diff (R1 2.2 kohm) and fext_amp (two degenerated stages), as in cells/lane.spice:
*                                          tt 59.4% / 54 ps / 3.50 (best code 3.3)
*                                          ss_hot 83.6% / 88 ps / 5.47 (best code 1.4)
*                                          ff_cold 45.9% / 33 ps / 2.12 (best code 6.7)
*   The full-scale tap now reaches 2x the FEXT's peak at every corner; the rms left after the best
*   code misses 50% at tt and ss_hot because the tap comes late (advanced by its lag it would leave
*   14% / 29% / 28%): the R x MIM network's delay moves with the corner while the channel does not.
*   with the corner trim ft in fext_amp (cells/fext_amp.spice; this deck run by hand with the kit's
*   corner files, the figures fext_fit prints; ft = 0 / 1 / 2 / 3, best marked *):
*     tt      61.8% / 59 / 3.49   *49.8% / 40 / 2.28   52.8% / 25 / 1.74   52.2% / 18 / 1.21
*     ss_hot  85.9% / 95 / 5.40    70.8% / 67 / 3.62   58.2% / 50 / 2.81  *51.6% / 41 / 1.97
*     ff_cold 48.9% / 36 / 2.07   *45.3% / 22 / 1.33   59.3% / 9 / 1.01    64.9% / 3 / 0.70
*   so tt meets both rows at ft = 1; ss_hot misses both narrowly at ft = 3 (s = 2.5 there left
*   52.9% at reach 2.17); ff_cold's least rms is at ft = 1, where the full-scale tap reaches 1.33x
*   (ft = 0 would meet both rows there, 48.9% at 2.07x).
*   crossed corners (benches/corners.toml, the same by-hand runs): x_ss_rclo best ft = 1, 46.9% /
*   39 ps / 1.19 (ft = 0 55.1% / 1.66); x_ff_rchi best ft = 3, 51.7% / 20 ps / 2.04 (ft = 1 55.5% /
*   4.17). x_ss_cold and x_ff_hot were not run with the trim.
* The front end is the lane's (cells/lane.spice): the same cells, instanced and loaded as there, with
* the lane's wire loads (Cw_lp/ln/rp/rn and Cw_cvp/cvn copied from it); the clock path and the demux
* are left out, and the three slicers' clocks are held at VDD (evaluation: their input pairs' largest
* gate load, as benches/summer.sp holds them), so that no clock kickback lands in the responses.
* The victim's rx_in also feeds the FEXT paths of the lanes on either side (each differentiates this
* lane for its own FEXT tap), as in cells/lane.spice; without them the victim's path is faster than
* the neighbours' (tt: 93 ps of tap lag with them, 104 without, first-built cr_diff). Those paths'
* multipliers have their summing node (in the other lane) tied to vdd_nb, as in the lane.
*   run 2 passes through cr_diff and fext_amp as well (nodes: alp/aln between them, flp/fln after).
.include ../cells/sst_drv.spice
.include ../cells/rx_term.spice
.include ../cells/vref_gen.spice
.include ../cells/bias_gen.spice
.include ../cells/rx_in.spice
.include ../cells/cr_diff.spice
.include ../cells/fext_amp.spice
.include ../cells/dly_cell.spice
.include ../cells/dly_line.spice
.include ../cells/mult.spice
.include ../cells/summer.spice
.include ../cells/slicer.spice
.include ../channel/ch_25mm.spice

* --- supplies as the lane's: vdd_tx (driver), vdd_rx (this lane), vdd_nb (the neighbours' stages)
Vtx vdd_tx 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vnb vdd_nb 0 {vdd}

* --- TX: the victim's SST driver held at '0' (its input through the 100 ohm of a pre-driver); the
* right aggressor's and the clock trace's 50 ohm bench drivers held at 0 V; the left aggressor's
* 50 ohm bench driver steps 0 -> VDD (67 ps 0-100%, 40 ps 20-80%), 50% at 1 ns
Vdin dsrc 0 0
Rdin dsrc din 100
Xdrv_v din tv vdd_tx 0 sst_drv
Vaggl asl 0 pwl(0 0 0.9665n 0 1.0335n {vdd})
Rsl asl tl 50
Rsr 0 tr 50
Rsc 0 tc 50

* --- the channel: three coupled 25 mm microstrips and the clock trace, pads at both ends
Xch tl tv tr tc pad_l pad_v pad_r pad_ck 0 ch_25mm

* --- RX: terminations, vref (this lane's at vr = 8, the neighbours' own), bias (this lane's; the
* neighbours' stages have their own lanes' bias_gen, Xbias_nb below, as in cells/lane.spice)
Xterm_v pad_v vdd_rx 0 rx_term
Xterm_ck pad_ck vdd_rx 0 rx_term
Xterm_l pad_l vdd_nb 0 rx_term
Xterm_r pad_r vdd_nb 0 rx_term
Xvref vref vdd_rx 0 0 0 vdd_rx 0 vref_gen
Xvref_nb vref_nb vdd_nb 0 0 0 vdd_nb 0 vref_gen
Xbias vbn vcas vcm vcms vdd_rx 0 bias_gen

* --- input stages (as in cells/lane.spice)
Xin_v pad_v vref cvp cvn vbn vdd_rx 0 rx_in
Xbias_nb vbn_nb vcas_nb vcm_nb vcms_nb vdd_nb 0 bias_gen
Xin_l pad_l vref_nb lp ln vbn_nb vdd_nb 0 rx_in
Xin_r pad_r vref_nb rp rn vbn_nb vdd_nb 0 rx_in
Cw_lp lp 0 105f
Cw_ln ln 0 105f
Cw_rp rp 0 105f
Cw_rn rn 0 105f
Cw_cvp cvp 0 15f
Cw_cvn cvn 0 15f

* --- FEXT paths, delay line, summer (as in cells/lane.spice); delay line at its tt 1 UI code 7
Xcr_l lp ln alp aln vcm 0 cr_diff
Xcr_r rp rn arp arn vcm 0 cr_diff
Xa_l alp aln flp fln ft1 ft0 vbn vdd_rx 0 fext_amp
Xa_r arp arn frp frn ft1 ft0 vbn vdd_rx 0 fext_amp
* the victim's signal differentiated by the lanes on either side, into their FEXT paths at +15
* (their bias and vdd_nb; each multiplier's summing node, in the other lane, tied to vdd_nb)
Xcr_vl cvp cvn valp valn vcm_nb 0 cr_diff
Xcr_vr cvp cvn varp varn vcm_nb 0 cr_diff
Xa_vl valp valn vlp vln ft1 ft0 vbn_nb vdd_nb 0 fext_amp
Xa_vr varp varn vrp vrn ft1 ft0 vbn_nb vdd_nb 0 fext_amp
Xmf_vl vlp vln vdd_nb vdd_nb 0 vdd_nb vdd_nb vdd_nb vdd_nb vcas_nb vdd_nb 0 mult
Xmf_vr vrp vrn vdd_nb vdd_nb 0 vdd_nb vdd_nb vdd_nb vdd_nb vcas_nb vdd_nb 0 mult
Xdly cvp cvn dp dn 0 vdd_rx vdd_rx vdd_rx vbn vdd_rx 0 dly_line
Xsum cvp cvn dp dn flp fln frp frn sump sumn c4 c3 c2 c1 c0 p4 p3 p2 p1 p0
+ fl4 fl3 fl2 fl1 fl0 fr4 fr3 fr2 fr1 fr0 vcas vcms vdd_rx 0 summer

* --- the three slicers on the summing node, clocks held at VDD
Xsle sump sumn vcms vcms 0 vdd_rx qe qeb vdd_rx 0 slicer
Xslo sump sumn vcms vcms 0 vdd_rx qo qob vdd_rx 0 slicer
Xslx sump sumn vcms vcms 0 vdd_rx qx qxb vdd_rx 0 slicer

* --- codes (static CMOS levels): kc = 1 sets c = +15 (run 1), kf = 1 sets fl = +15 (runs 2-5);
* the FEXT trim ft = 2*k1 + k0, the same for every FEXT path (one code for the bundle)
.param kc=1 kf=0 k1=0 k0=0
Vft1 ft1 0 {vdd*k1}
Vft0 ft0 0 {vdd*k0}
Vc4 c4 0 0
Vc3 c3 0 {vdd*kc}
Vc2 c2 0 {vdd*kc}
Vc1 c1 0 {vdd*kc}
Vc0 c0 0 {vdd*kc}
Vp4 p4 0 0
Vp3 p3 0 0
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Vfl4 fl4 0 0
Vfl3 fl3 0 {vdd*kf}
Vfl2 fl2 0 {vdd*kf}
Vfl1 fl1 0 {vdd*kf}
Vfl0 fl0 0 {vdd*kf}
Vfr4 fr4 0 0
Vfr3 fr3 0 0
Vfr2 fr2 0 0
Vfr1 fr1 0 0
Vfr0 fr0 0 0

.options reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* run 1: FEXT through the victim's path (cursor +15)
tran 1p 3.5n 0 2p
let x = v(sump) - v(sumn)
wrdata fext_x.txt x
let dpl = v(pad_l)
let dpv = v(pad_v)
let dlin = v(lp) - v(ln)
let dvin = v(cvp) - v(cvn)
let dal = v(alp) - v(aln)
let dfl = v(flp) - v(fln)
wrdata fext_nodes.txt dpl dpv dlin dvin dal dfl
* runs 2-5: the left FEXT tap at +15 alone (cursor 0), at ft = 0, 1, 2, 3
alterparam kc=0
alterparam kf=1
reset
tran 1p 3.5n 0 2p
let f = v(sump) - v(sumn)
wrdata fext_f0.txt f
alterparam k0=1
reset
tran 1p 3.5n 0 2p
let f = v(sump) - v(sumn)
wrdata fext_f1.txt f
alterparam k1=1
alterparam k0=0
reset
tran 1p 3.5n 0 2p
let f = v(sump) - v(sumn)
wrdata fext_f2.txt f
alterparam k0=1
reset
tran 1p 3.5n 0 2p
let f = v(sump) - v(sumn)
wrdata fext_f3.txt f
.endc
.end
