* lane: the receive lane of gwafir at its top level (architecture sect. 1): one victim lane with its
* two neighbours' input stages, the four-tap CT-FIR summer, half-rate slicers, the 1:8 demux and the
* forwarded-clock path. Included by the lane decks; not listed as a cell in signoff (its leaf blocks are).
* Supplies, for the energy figure (architecture sect. 6):
*   vdd_rx: own termination, rx_in, vref, bias, delay line, summer, slicers, ladder, demux;
*   vdd_ck: the clock's termination and the whole clock path (clk_rx, clk_dly, clk_buf);
*   vdd_nb: the neighbours' terminations, input stages and vref (not counted: they belong to
*           the neighbouring lanes, DR11).
* Codes are static CMOS levels from the registers: c, p, fl, fr sign-magnitude (bit 4 = sign),
* ld 4-bit delay-line load, cd 5-bit clock delay, t 5-bit error-slicer threshold, vr 4-bit vref
* trim (8 = the divider's own point), es reverses the error slicer's inputs (the '0' test, DR20),
* ft1 ft0 the FEXT paths' corner trim (DR23: 0..3, higher = faster; one code for the bundle, so
* this lane's two FEXT paths and the neighbours' paths of this lane's signal all take it).
.subckt lane pad_v pad_l pad_r pad_ck
+ c4 c3 c2 c1 c0 p4 p3 p2 p1 p0 fl4 fl3 fl2 fl1 fl0 fr4 fr3 fr2 fr1 fr0
+ ld3 ld2 ld1 ld0 cd4 cd3 cd2 cd1 cd0 t4 t3 t2 t1 t0 vr3 vr2 vr1 vr0 es rstb
+ w7 w6 w5 w4 w3 w2 w1 w0 e3 e2 e1 e0 ck125 sump sumn vref
+ vdd_rx vdd_ck vdd_nb vss ft1 ft0

* --- pads: 50 ohm terminations to the supply of the lane that owns each line
Xterm_v pad_v vdd_rx vss rx_term
Xterm_ck pad_ck vdd_ck vss rx_term
Xterm_l pad_l vdd_nb vss rx_term
Xterm_r pad_r vdd_nb vss rx_term

* --- references and bias (this lane's), and the neighbours' own vref
Xvref vref vr3 vr2 vr1 vr0 vdd_rx vss vref_gen
* the neighbours' vref at its untrimmed code 8 (their own lanes train theirs)
Xvref_nb vref_nb vdd_nb vss vss vss vdd_nb vss vref_gen
Xbias vbn vcas vcm vcms vdd_rx vss bias_gen

* --- input stages: the victim, and each neighbour (its lane's stage, on the neighbours' supply)
Xin_v pad_v vref cvp cvn vbn vdd_rx vss rx_in
* the neighbours' stages take their tail bias from their own lanes' bias_gen (one here, on vdd_nb):
* sharing this lane's vbn coupled each neighbour's edge into the victim's tail currents, a slow step
* of ~0.8 mV at the victim's rx_in output that no FEXT tap can cancel (benches/fext.sp, tt)
Xbias_nb vbn_nb vcas_nb vcm_nb vcms_nb vdd_nb vss bias_gen
Xin_l pad_l vref_nb lp ln vbn_nb vdd_nb vss rx_in
Xin_r pad_r vref_nb rp rn vbn_nb vdd_nb vss rx_in
* bundle loads of the neighbours' stages in their own lanes (estimates, until the bundle is built):
* own cursor multiplier input, own delay line input and the other neighbour's CR differentiator,
* ~45 + 20 + 40 fF a side (rx_in carries its own 300 um of output wire)
Cw_lp lp vss 105f
Cw_ln ln vss 105f
Cw_rp rp vss 105f
Cw_rn rn vss 105f

* --- FEXT paths: CR differentiators of the neighbours' signals, each into its gain stage (the
* stage restores the reach that cr_diff's lead section costs; its current is this lane's, vdd_rx)
Xcr_l lp ln alp aln vcm vss cr_diff
Xcr_r rp rn arp arn vcm vss cr_diff
Xa_l alp aln flp fln ft1 ft0 vbn vdd_rx vss fext_amp
Xa_r arp arn frp frn ft1 ft0 vbn vdd_rx vss fext_amp
* this lane's signal differentiated by the lanes on either side for their own FEXT taps: loads of
* the victim's rx_in (cvp/cvn), in the neighbours' lanes (their bias and vdd_nb, not counted); each
* path ends in a FEXT multiplier at +15 whose summing node (in the other lane) is tied to vdd_nb
Xcr_vl cvp cvn valp valn vcm_nb vss cr_diff
Xcr_vr cvp cvn varp varn vcm_nb vss cr_diff
Xa_vl valp valn vlp vln ft1 ft0 vbn_nb vdd_nb vss fext_amp
Xa_vr varp varn vrp vrn ft1 ft0 vbn_nb vdd_nb vss fext_amp
Xmf_vl vlp vln vdd_nb vdd_nb vss vdd_nb vdd_nb vdd_nb vdd_nb vcas_nb vdd_nb vss mult
Xmf_vr vrp vrn vdd_nb vdd_nb vss vdd_nb vdd_nb vdd_nb vdd_nb vcas_nb vdd_nb vss mult

* --- one-UI delay line for the post-cursor tap
Xdly cvp cvn dp dn ld3 ld2 ld1 ld0 vbn vdd_rx vss dly_line

* --- the CT-FIR: cursor, post-cursor, left and right FEXT on one summing node
Xsum cvp cvn dp dn flp fln frp frn sump sumn c4 c3 c2 c1 c0 p4 p3 p2 p1 p0
+ fl4 fl3 fl2 fl1 fl0 fr4 fr3 fr2 fr1 fr0 vcas vcms vdd_rx vss summer

* --- slicers: even data on ck, odd data on ckb, error (threshold from the ladder) on ck
Xlad t4 t3 t2 t1 t0 thp thn vcms vdd_rx vss ladder
Xsle sump sumn vcms vcms vss ck qe qeb vdd_rx vss slicer
Xslo sump sumn vcms vcms vss ckb qo qob vdd_rx vss slicer
Xslx sump sumn thp thn es ck qx qxb vdd_rx vss slicer

* --- 1:8 demux to 250 MHz
Xdmx qe qo qx ck ckb ck500 ck250 rstb w7 w6 w5 w4 w3 w2 w1 w0 e3 e2 e1 e0 vdd_rx vss demux

* --- forwarded clock: receiver, 5-bit delay, CML-to-CMOS buffer and dividers
Xckrx pad_ck ckp ckn vbn vdd_ck vss clk_rx
Xckdly ckp ckn cdp cdn cd4 cd3 cd2 cd1 cd0 vbn vdd_ck vss clk_dly
Xckbuf cdp cdn rstb ck ckb ck500 ck250 ck125 vdd_ck vss clk_buf

* wire loads at the top level (estimates): rx_in to summer and delay line ~150 um of met2 each side,
* the clock from clk_buf to three slicers and the demux ~200 um of met2
Cw_cvp cvp vss 15f
Cw_cvn cvn vss 15f
Cw_ck ck vss 20f
Cw_ckb ckb vss 20f
.ends lane
