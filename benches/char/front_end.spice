* front_end: the lane's data path from the TX sources to the summing node and the three slicers'
* inputs, without the clock path and the demux. Included by the characterisation decks of the
* `model` bench (benches/char/steps.sp, dc.sp, prbs.sp); benches/model.sh writes the kit header,
* the cells (from signoff), the channel and the sources around it in the run folder.
* It instances the same cells with the same wire loads as cells/lane.spice (the lane's top level):
* a deck of the whole lane would carry the ~1,500 devices of the clock path and demux through every
* time step, and with a quiet clock pad clk_rx's self-reference balances its input, so ck would
* sit at mid-rail. Here the slicers' clocks are static register-like levels or a bench clock (each
* deck says which). A change to the data path of cells/lane.spice must be made here too.
* Nodes a deck drives: dsrc (victim TX data, CMOS level into the driver through 100 ohm), asl, asr
* (neighbours' bench sources, behind 50 ohm), ck, ckb (slicer clocks). Code pins are the static
* sources V<pin> below (0/VDD, as from registers), set by the deck's code parameters.

* --- supplies (as in benches/lane.sp): vdd_tx the victim's driver, vdd_rx the receiver,
* vdd_ck the clock line's termination, vdd_nb the neighbours' terminations and stages
Vtx vdd_tx 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vck vdd_ck 0 {vdd}
Vnb vdd_nb 0 {vdd}

* --- TX: the victim through the project's SST driver fed through 100 ohm (a small pre-driver's
* output resistance); the neighbours as 50 ohm bench drivers swinging 0..VDD (benches/lane.sp)
Rdin dsrc din 100
Xdrv_v din tv vdd_tx 0 sst_drv
Rsl asl tl 50
Rsr asr tr 50
* the clock trace is idle here: its TX end held at '1' (VDD) through the driver's 50 ohm; it is
* not coupled to the data lines in ch_25mm, so it only completes the channel's ports
Rtc vdd_ck tc 50

* --- channel: three coupled 25 mm microstrips and the matched clock trace, pads at both ends
Xch tl tv tr tc pad_l pad_v pad_r pad_ck 0 ch_25mm

* --- from here on, cells/lane.spice's data path, line for line (instance names kept)
Xterm_v pad_v vdd_rx 0 rx_term
Xterm_ck pad_ck vdd_ck 0 rx_term
Xterm_l pad_l vdd_nb 0 rx_term
Xterm_r pad_r vdd_nb 0 rx_term
Xvref vref vr3 vr2 vr1 vr0 vdd_rx 0 vref_gen
Xvref_nb vref_nb vdd_nb 0 0 0 vdd_nb 0 vref_gen
Xbias vbn vcas vcm vcms vdd_rx 0 bias_gen
Xin_v pad_v vref cvp cvn vbn vdd_rx 0 rx_in
* the neighbours' stages on their own lanes' bias (cells/lane.spice)
Xbias_nb vbn_nb vcas_nb vcm_nb vcms_nb vdd_nb 0 bias_gen
Xin_l pad_l vref_nb lp ln vbn_nb vdd_nb 0 rx_in
Xin_r pad_r vref_nb rp rn vbn_nb vdd_nb 0 rx_in
* bundle loads of the neighbours' stages in their own lanes (cells/lane.spice)
Cw_lp lp 0 105f
Cw_ln ln 0 105f
Cw_rp rp 0 105f
Cw_rn rn 0 105f
Xcr_l lp ln alp aln vcm 0 cr_diff
Xcr_r rp rn arp arn vcm 0 cr_diff
Xa_l alp aln flp fln ft1 ft0 vbn vdd_rx 0 fext_amp
Xa_r arp arn frp frn ft1 ft0 vbn vdd_rx 0 fext_amp
* the victim's signal differentiated by the lanes on either side (cells/lane.spice): rx_in's loads
Xcr_vl cvp cvn valp valn vcm_nb 0 cr_diff
Xcr_vr cvp cvn varp varn vcm_nb 0 cr_diff
Xa_vl valp valn vlp vln ft1 ft0 vbn_nb vdd_nb 0 fext_amp
Xa_vr varp varn vrp vrn ft1 ft0 vbn_nb vdd_nb 0 fext_amp
Xmf_vl vlp vln vdd_nb vdd_nb 0 vdd_nb vdd_nb vdd_nb vdd_nb vcas_nb vdd_nb 0 mult
Xmf_vr vrp vrn vdd_nb vdd_nb 0 vdd_nb vdd_nb vdd_nb vdd_nb vcas_nb vdd_nb 0 mult
Xdly cvp cvn dp dn ld3 ld2 ld1 ld0 vbn vdd_rx 0 dly_line
Xsum cvp cvn dp dn flp fln frp frn sump sumn c4 c3 c2 c1 c0 p4 p3 p2 p1 p0
+ fl4 fl3 fl2 fl1 fl0 fr4 fr3 fr2 fr1 fr0 vcas vcms vdd_rx 0 summer
Xlad t4 t3 t2 t1 t0 thp thn vcms vdd_rx 0 ladder
Xsle sump sumn vcms vcms 0 ck qe qeb vdd_rx 0 slicer
Xslo sump sumn vcms vcms 0 ckb qo qob vdd_rx 0 slicer
Xslx sump sumn thp thn es ck qx qxb vdd_rx 0 slicer
* the slicers' outputs each drive one demux flop's D pin (kit dfrtp_1, cells/demux.spice): a few
* fF that never reach the summing node; modelled as their gate capacitance
Cq_e qe 0 2f
Cq_eb qeb 0 2f
Cq_o qo 0 2f
Cq_ob qob 0 2f
Cq_x qx 0 2f
Cq_xb qxb 0 2f
* top-level wire loads (cells/lane.spice)
Cw_cvp cvp 0 15f
Cw_cvn cvn 0 15f
Cw_ck ck 0 20f
Cw_ckb ckb 0 20f

* --- code pins: static CMOS levels, as the registers give them (0 or VDD), from the deck's
* parameters c_code p_code fl_code fr_code (-15..15, sign-magnitude: bit 4 = sign), ld_code (0..15),
* t_code (0..31), vr_code (0..15), es_code (0/1) and ft_code (0..3, the FEXT paths' corner trim,
* DR23: every FEXT path takes the same ft, as in cells/lane.spice), which the run folder's lines set.
.func sgnb(k) = k < 0 ? 1 : 0
.func bitb(k, w) = floor(abs(k)/w) - 2*floor(abs(k)/(2*w))
Vc4 c4 0 {vdd*sgnb(c_code)}
Vc3 c3 0 {vdd*bitb(c_code, 8)}
Vc2 c2 0 {vdd*bitb(c_code, 4)}
Vc1 c1 0 {vdd*bitb(c_code, 2)}
Vc0 c0 0 {vdd*bitb(c_code, 1)}
Vp4 p4 0 {vdd*sgnb(p_code)}
Vp3 p3 0 {vdd*bitb(p_code, 8)}
Vp2 p2 0 {vdd*bitb(p_code, 4)}
Vp1 p1 0 {vdd*bitb(p_code, 2)}
Vp0 p0 0 {vdd*bitb(p_code, 1)}
Vfl4 fl4 0 {vdd*sgnb(fl_code)}
Vfl3 fl3 0 {vdd*bitb(fl_code, 8)}
Vfl2 fl2 0 {vdd*bitb(fl_code, 4)}
Vfl1 fl1 0 {vdd*bitb(fl_code, 2)}
Vfl0 fl0 0 {vdd*bitb(fl_code, 1)}
Vfr4 fr4 0 {vdd*sgnb(fr_code)}
Vfr3 fr3 0 {vdd*bitb(fr_code, 8)}
Vfr2 fr2 0 {vdd*bitb(fr_code, 4)}
Vfr1 fr1 0 {vdd*bitb(fr_code, 2)}
Vfr0 fr0 0 {vdd*bitb(fr_code, 1)}
Vld3 ld3 0 {vdd*bitb(ld_code, 8)}
Vld2 ld2 0 {vdd*bitb(ld_code, 4)}
Vld1 ld1 0 {vdd*bitb(ld_code, 2)}
Vld0 ld0 0 {vdd*bitb(ld_code, 1)}
Vt4 t4 0 {vdd*bitb(t_code, 16)}
Vt3 t3 0 {vdd*bitb(t_code, 8)}
Vt2 t2 0 {vdd*bitb(t_code, 4)}
Vt1 t1 0 {vdd*bitb(t_code, 2)}
Vt0 t0 0 {vdd*bitb(t_code, 1)}
Vvr3 vr3 0 {vdd*bitb(vr_code, 8)}
Vvr2 vr2 0 {vdd*bitb(vr_code, 4)}
Vvr1 vr1 0 {vdd*bitb(vr_code, 2)}
Vvr0 vr0 0 {vdd*bitb(vr_code, 1)}
Ves es 0 {vdd*es_code}
Vft1 ft1 0 {vdd*bitb(ft_code, 2)}
Vft0 ft0 0 {vdd*bitb(ft_code, 1)}
