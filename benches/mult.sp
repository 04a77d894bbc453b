* mult: each signed multiplier in place on the summer, 31 codes, DC gain per code
* The summer with its four multipliers and the slicer loads; one multiplier at a time is driven
* with +/-100 mV differential DC at its input CM (1.42 V, the rx_in/dly_line/cr_diff target),
* the other inputs sit at that CM. Two settings: the other taps at code 0, and the other taps at
* +15 (the cascodes' least headroom: the sink at its smallest current). Gain per code =
* (Vd(+100 mV) - Vd(-100 mV)) / 0.2 V, Vd = v(sump) - v(sumn). One DC sweep per tap and
* setting: the code k (source vk, -15..+15) inside, the input step (vdif, -0.1 / +0.1 V)
* outside; the code pins and input levels follow vk and vdif through behavioural bench sources
* (stimulus only, ahead of the 250 ohm source resistors and on the static code pins). Each table goes to
* gains_<tap>_others<0|15>.txt in the run folder ("code gain", -15..+15), for the post step
* build/tools/linearity, which prints nonmonotonic_steps and linearity_error_pct.
* Prints sum_cm_v (the summing-node CM at the tap's code +15, each sweep).
* Summing-node DC offset (DR30): before the sweeps, every input at the one CM (1.42 V through the
* 250 ohm sources, no differential input), an operating point at each of two code sets, and
* v(sump) - v(sumn) in mV printed signed (the bench's as_printed lists both figures):
*   sum_offset_level_mv     LEVEL's codes: c +13, p 0, fl 0, fr 0
*   sum_offset_trained_mv   tt's trained codes: c +13, p -1, fl +8, fr +14 (the victim lane's codes
*                           of the CI run of 0f185fc's lane bench at tt)
* Without mismatch both are ~0 (the two sides are alike); a mismatch sample's offset is what the
* units' and bleeds' mismatch leaves at the node, which the offset loop nulls through vref.
* Measurement check in the same run: the offset lines read an ideal pair of known difference
* (kop - kon = +3.70 mV, not part of any path) and must give +3.70 within 0.01 mV (a swapped sign,
* a factor of 2 or a wrong scale fails it), and the code pins of both operating points are read
* back (sign-magnitude, threshold VDD/2) and must be the code set named, and every tap's source
* pair must differ by under 1 nV (no differential input); the two figures are printed only when
* every check holds (sum_offset_check_mv is printed in every run). Tried by hand on copies of this
* deck's offset part at tt: dmv's operands swapped (the check read -3.7), p's source at +1 (read back
* as 1, not 0 / -1) and every tap left swept (100 mV of input, c read as 0) each withheld both figures.
* vcas and vcms from bias_gen (the multipliers need vcas = 0.90 VDD, see cells/mult.spice).
* Load: the three slicers' front ends (slicer_in below), not the whole slicers. At DC the summing
* node reaches a slicer only through the gates of its preamplifier's signal pairs: a gate carries no
* DC current (the kit's MOS models have no gate-tunnelling current: no igcmod or igbmod in them), so
* nothing behind those gates, the StrongARM and the SR latch included, can draw from or feed the
* node, and a DC gain cannot depend on them. With the latches on the node 411 of the sweeps' 496
* points at ff_cold fell back to gmin stepping on the cells of 7f9f8b2 (74 with the front ends;
* cost below): a statically clocked latch is a bistable circuit that carries no DC current, on which
* an operating point's Newton iteration fails. The front end keeps the devices the node does see at
* DC (their gates, overlaps and junctions) at the operating point the slicer holds them at.
.include ../cells/mult.spice
.include ../cells/summer.spice
.include ../cells/bias_gen.spice
vd vdd 0 {vdd}
Xbias vbn vcas vcm vcms vdd 0 bias_gen
* stimulus: code k, input step, which tap is swept (vs_<tap> = 1), the code of each tap that is not
* swept (vo_<tap>, -15..+15: the other taps at 0 or +15 in the sweeps, a code set in the offset's
* operating points)
vk kc 0 0
vdif dif 0 0.1
vo_c oc 0 0
vo_p op 0 0
vo_fl ofl 0 0
vo_fr ofr 0 0
vs_c s_c 0 1
vs_p s_p 0 0
vs_fl s_fl 0 0
vs_fr s_fr 0 0
* sign-magnitude bits of round(k): magnitude m = |k|
.func km(x) = floor(abs(x) + 0.5)
.func kb3(x) = km(x) > 7.5 ? 1 : 0
.func kb2(x) = km(x) - 8*kb3(x) > 3.5 ? 1 : 0
.func kb1(x) = km(x) - 8*kb3(x) - 4*kb2(x) > 1.5 ? 1 : 0
.func kb0(x) = km(x) - 8*kb3(x) - 4*kb2(x) - 2*kb1(x) > 0.5 ? 1 : 0
* inputs: CM 1.42 V (rx_in/dly_line/cr_diff target) through 250 ohm a side (their output R)
Bcp cpi 0 V = 1.42 + v(s_c)*v(dif)/2
Bcn cni 0 V = 1.42 - v(s_c)*v(dif)/2
rcp cpi cp 250
rcn cni cn 250
Bc4 c4 0 V = v(s_c) > 0.5 ? (v(kc) < -0.5 ? {vdd} : 0) : (v(oc) < -0.5 ? {vdd} : 0)
Bc3 c3 0 V = v(s_c) > 0.5 ? {vdd}*kb3(v(kc)) : {vdd}*kb3(v(oc))
Bc2 c2 0 V = v(s_c) > 0.5 ? {vdd}*kb2(v(kc)) : {vdd}*kb2(v(oc))
Bc1 c1 0 V = v(s_c) > 0.5 ? {vdd}*kb1(v(kc)) : {vdd}*kb1(v(oc))
Bc0 c0 0 V = v(s_c) > 0.5 ? {vdd}*kb0(v(kc)) : {vdd}*kb0(v(oc))
Bpp ppi 0 V = 1.42 + v(s_p)*v(dif)/2
Bpn pni 0 V = 1.42 - v(s_p)*v(dif)/2
rpp ppi pp 250
rpn pni pn 250
Bp4 p4 0 V = v(s_p) > 0.5 ? (v(kc) < -0.5 ? {vdd} : 0) : (v(op) < -0.5 ? {vdd} : 0)
Bp3 p3 0 V = v(s_p) > 0.5 ? {vdd}*kb3(v(kc)) : {vdd}*kb3(v(op))
Bp2 p2 0 V = v(s_p) > 0.5 ? {vdd}*kb2(v(kc)) : {vdd}*kb2(v(op))
Bp1 p1 0 V = v(s_p) > 0.5 ? {vdd}*kb1(v(kc)) : {vdd}*kb1(v(op))
Bp0 p0 0 V = v(s_p) > 0.5 ? {vdd}*kb0(v(kc)) : {vdd}*kb0(v(op))
Bflp flpi 0 V = 1.42 + v(s_fl)*v(dif)/2
Bfln flni 0 V = 1.42 - v(s_fl)*v(dif)/2
rflp flpi flp 250
rfln flni fln 250
Bfl4 fl4 0 V = v(s_fl) > 0.5 ? (v(kc) < -0.5 ? {vdd} : 0) : (v(ofl) < -0.5 ? {vdd} : 0)
Bfl3 fl3 0 V = v(s_fl) > 0.5 ? {vdd}*kb3(v(kc)) : {vdd}*kb3(v(ofl))
Bfl2 fl2 0 V = v(s_fl) > 0.5 ? {vdd}*kb2(v(kc)) : {vdd}*kb2(v(ofl))
Bfl1 fl1 0 V = v(s_fl) > 0.5 ? {vdd}*kb1(v(kc)) : {vdd}*kb1(v(ofl))
Bfl0 fl0 0 V = v(s_fl) > 0.5 ? {vdd}*kb0(v(kc)) : {vdd}*kb0(v(ofl))
Bfrp frpi 0 V = 1.42 + v(s_fr)*v(dif)/2
Bfrn frni 0 V = 1.42 - v(s_fr)*v(dif)/2
rfrp frpi frp 250
rfrn frni frn 250
Bfr4 fr4 0 V = v(s_fr) > 0.5 ? (v(kc) < -0.5 ? {vdd} : 0) : (v(ofr) < -0.5 ? {vdd} : 0)
Bfr3 fr3 0 V = v(s_fr) > 0.5 ? {vdd}*kb3(v(kc)) : {vdd}*kb3(v(ofr))
Bfr2 fr2 0 V = v(s_fr) > 0.5 ? {vdd}*kb2(v(kc)) : {vdd}*kb2(v(ofr))
Bfr1 fr1 0 V = v(s_fr) > 0.5 ? {vdd}*kb1(v(kc)) : {vdd}*kb1(v(ofr))
Bfr0 fr0 0 V = v(s_fr) > 0.5 ? {vdd}*kb0(v(kc)) : {vdd}*kb0(v(ofr))
XDUT cp cn pp pn flp fln frp frn sump sumn c4 c3 c2 c1 c0 p4 p3 p2 p1 p0
+ fl4 fl3 fl2 fl1 fl0 fr4 fr3 fr2 fr1 fr0 vcas vcms vdd 0 summer
* slicer_in: one slicer's front end as a DC load, the same devices, sizes, junction areas and
* wire loads as cells/slicer.spice's preamplifier (its signal pairs A and B, the threshold pair,
* cascodes, tail resistors and switches, loads and the es inverter), without the StrongARM and the SR
* latch behind xp/xn. The signal pairs' sources (spa, spc) are held as in the slicer, in evaluation
* and in reset alike: the preamplifier is static, each pair's tail a res_high_po to a switch on es or
* esb. Kept equal to the slicer's preamplifier by hand: a change there is made here too.
.subckt slicer_in inp inn thp thn es vdd vss
XMsi1 esb es vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsi2 esb es vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM1 cn inp spa vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM2 cp inn spa vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM1b cp inp spc vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM2b cn inn spc vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM3 xp thp spb vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 nf=4 ad=4.35 as=4.35 pd=17.32 ps=17.32
XM4 xn thn spb vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 nf=4 ad=4.35 as=4.35 pd=17.32 ps=17.32
XMcp xp vdd cp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XMcn xn vdd cn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XRTa spa ta vss sky130_fd_pr__res_high_po w=2 l=10
XRTc spc tc vss sky130_fd_pr__res_high_po w=2 l=10
XRTb spb tb vss sky130_fd_pr__res_high_po w=2 l=10
XMta ta esb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMtc tc es  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMtb tb vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XRLp vdd xp vss sky130_fd_pr__res_high_po w=2 l=10
XRLn vdd xn vss sky130_fd_pr__res_high_po w=2 l=10
Cw_xp  xp  vss 1.2f
Cw_xn  xn  vss 1.2f
.ends slicer_in
* slicer loads: the three slicers' front ends (even, odd, error), thresholds at vcms, es = 0 (as
* the data slicers, and the error slicer in its '1' test)
Xse sump sumn vcms vcms 0 vdd 0 slicer_in
Xso sump sumn vcms vcms 0 vdd 0 slicer_in
Xsx sump sumn vcms vcms 0 vdd 0 slicer_in
* measurement check of the offset lines (ideal, not part of any path): kop - kon = +3.70 mV
vkop kop 0 1.3037
vkon kon 0 1.3
* Starting guess of every operating point: the summing node at its CM target, vcms = 0.75 VDD
* (bias_gen's divider and the CMFB's reference; each side within ~40 mV of it at every code and
* setting, its CM within ~16 mV: operating points at tt, ss_hot and ff_cold). Under signoff's
* start-up (ngbehavior=hsa) ngspice solves each point of a dc sweep as an operating point of its own
* from the junction guess (its DC-sweep code calls CKTop from MODEINITJCT in the HSPICE mode), not
* by Newton iteration from the point before: itl2 changes nothing (the same 1141 iterations for 31
* codes at itl2 = 1, 5, 50 and 400) and neither does the order of the sweep (code inner or outer). A
* nodeset holds its node through the first iterations of each point (INITJCT, INITFIX), then lets it
* go; the point converges to its own solution. reltol 1e-7: from the released nodeset a point stops
* nearer the tolerance than from the junction guess (at the default reltol the gains at codes
* -12..+12 moved by up to 1.9e-5 against the reference below; at 1e-5 by 3e-7, at 1e-6 two entries
* of a mismatch sample's by a last digit). Cost and figures against the deck without these two
* lines: see the sweeps below.
.nodeset v(sump)={0.75*vdd} v(sumn)={0.75*vdd}
.options reltol=1e-7
.control
op
let vh0 = v(vdd)
set vh = "$&vh0"
* --- summing-node DC offset (DR30): no tap swept, every input at the CM; at each code set an
* operating point, the offset line dmv() on the summing node and on the check pair, and the code
* pins read back (sign-magnitude, threshold VDD/2)
define dmv(vp, vn) 1000*(vp - vn)
foreach u c p fl fr
  alter vs_$u dc = 0
end
set ofs_bad = 0
* code sets (c p fl fr): 1 LEVEL's, 2 tt's trained
foreach n 1 2
  if $n eq 1
    set ks = ( 13 0 0 0 )
    set kname = level
  else
    set ks = ( 13 -1 8 14 )
    set kname = trained
  end
  alter vo_c dc = $ks[1]
  alter vo_p dc = $ks[2]
  alter vo_fl dc = $ks[3]
  alter vo_fr dc = $ks[4]
  op
  let ofs = dmv(v(sump), v(sumn))
  let chk = dmv(v(kop), v(kon))
  set ofs_$kname = "$&ofs"
  echo "sum_offset_check_mv = $&chk"
  if abs(chk - 3.70) gt 0.01
    set ofs_bad = 1
  end
  let q = 1
  foreach u c p fl fr
    let rb = (1 - 2*(v({$u}4) gt $vh/2)) * (8*(v({$u}3) gt $vh/2) + 4*(v({$u}2) gt $vh/2) + 2*(v({$u}1) gt $vh/2) + (v({$u}0) gt $vh/2))
    if rb ne $ks[$&q]
      echo "sum offset, $kname codes: tap $u reads code $&rb, not $ks[$&q]"
      set ofs_bad = 1
    end
    let vin = v({$u}pi) - v({$u}ni)
    if abs(vin) gt 1e-9
      echo "sum offset, $kname codes: tap $u has $&vin V of differential input"
      set ofs_bad = 1
    end
    let q = q + 1
  end
end
if $ofs_bad eq 0
  echo "sum_offset_level_mv = $ofs_level"
  echo "sum_offset_trained_mv = $ofs_trained"
else
  echo "sum offset: a check failed, the offset figures are not printed"
end
alter vo_c dc = 0
alter vo_p dc = 0
alter vo_fl dc = 0
alter vo_fr dc = 0
* --- the sweeps
foreach oth 0 15
  foreach u c p fl fr
    alter vo_$u dc = $oth
  end
  foreach t c p fl fr
    foreach u c p fl fr
      alter vs_$u dc = 0
    end
    alter vs_$t dc = 1
    * Cost (schematic, the cells of c71809b; hand runs of signoff's deck, one thread each, on a
    * shared 8-core machine; user + system CPU of ngspice, the first operating point and the
    * offset's two included; Newton iterations; fall-backs: points whose operating point went on to
    * dynamic gmin stepping, as the log's notes count them). The runs of a row without the nodesets
    * and with them at reltol 1e-6 ran side by side (a load of 4-7), those at 1e-7 later (a load of
    * ~4, CPU-s in brackets): the iterations compare, the CPU-s within a pair only:
    *   run           no nodesets              nodesets, reltol 1e-6    nodesets, 1e-7 (kept)
    *   tt            142.8   22,710     5     102.7   14,284     0     (79.5)   14,300     0
    *   tt sample 1   257.4   35,034    76     211.7   25,293    52     (169.0)  25,350    52
    *   ss_hot        157.3   17,008     1     150.1   14,379     0     (93.0)   14,479     0
    *   ff_cold       767.1  114,162   456     915.5  127,230   499     (641.6) 127,927   499
    * At reltol 1e-5 (side by side with the first two columns): tt 103.3 CPU-s, 14,083 iterations;
    * ff_cold 978.8, 126,232, 499. signoff sim of this deck at a load of ~3-4: tt 81.0 CPU-s,
    * ff_cold 718.6, tt with two mismatch samples (--samples 2 -j 2) 458.0 in all. Every gain table
    * (gains_*.txt, 6 digits) of the kept deck the same line for line as without the nodesets at tt,
    * ss_hot and ff_cold but for code 0's ~1e-12, and every printed figure with it:
    * linearity_error_pct 0.050 / 0.055 (tt), 0.068 / 0.077 (ss_hot), 0.087 / 0.088 (ff_cold),
    * nonmonotonic_steps 0, sum_cm_v, the offset check 3.70; the two offsets are ~1e-11 mV either
    * way (the last digits of a zero). Mismatch sample 1 (seed 1) against a reltol 1e-7 run of the
    * deck without the nodesets (the reference; at the default reltol that deck gave its tables to
    * 1e-12): every line but one of 248 (c, others at 0, code +2: 0.0778451 against 0.077845, its
    * last printed digit), linearity 0.115-0.218 and the offsets 5.22979 / 9.3858 mV the same; at
    * reltol 1e-6 also fr, others at 0, code -10 (-0.396592 against -0.396591) and the trained
    * offset (9.38581). The reference at reltol 1e-6 gave the same tables to 4e-13 at tt. The
    * nodesets at the default reltol were as fast at tt but moved the gains at codes -12..+12 by up
    * to 1.9e-5 (linearity 0.051 / 0.054), and at reltol 1e-5 five codes of each others-15 table by
    * 3e-7 (a last digit). At ff_cold plain Newton iteration from the junction guess fails at nearly
    * every point with or without the nodesets. Diagnostic copies of the cells (outside the project)
    * put it on mult_bit's cascode-gate pull-down XScn (nfet_01v8 W=1 L=0.15, one finger), which
    * sits at Vds = 0 on the stage's cascode gates while its bit is off: one mult_bit at m = 0 went
    * to gmin stepping (146 iterations) and converged in 12 with XScn as two fingers of 0.5 um (or
    * one of W <= 0.75); one mult at code 0: 157 against 31; this deck at ff_cold with that copy 287
    * fall-backs against 456 (a cell change, not made here). Not the replica-unit loop: vbp from an
    * ideal source left 456 fall-backs, 5b7fc00's replica under the present units 491. Before
    * mult_bit's change the degenerated bleeds of 5b7fc00 had taken the fall-backs from 74 (7f9f8b2,
    * 64 CPU-s in this session) to 211 (85 CPU-s); the present cells with 7f9f8b2's direct switches
    * 286 (164 CPU-s). At tt the old switches took as many iterations (22,034 against 22,710) at 63
    * against 107 CPU-s: what mult_bit's 27 devices a bit (7 before) cost an iteration. Tried and
    * not kept (tt unless named; the deck's iterations for two of its sweeps, c with the others at 0
    * and fr with the others at +15, 5,720 without nodesets): the sweep's loops swapped (code outer:
    * 5,493) and a dc of the input step per code (both still an operating point from the junction
    * guess per point; the latter 40 against 18 CPU-s, not side by side); the code pins ramped
    * through 3 unrecorded points between codes (four times the points: 120 against 18 CPU-s, not
    * side by side); the sweep as a slow transient, each point from the one before (5,078
    * iterations, but gains up to 2e-4 off the dc's; at ff_cold stopped part-way); nodesets on each
    * multiplier's vbp as well (the six: 3,188 iterations but 29.2 CPU-s against 20.1 for the two
    * and 30.7 for none, side by side: ngspice clears the row of every nodeset node against every
    * circuit node at each of a point's first iterations, ~0.3 ms a nodeset and iteration here), on
    * vbp alone at VDD - 0.85 V (6,487), on the CMFB's output, the CM sense node or the slicers'
    * floating pair-B sources (no fewer iterations); every node of the circuit at one code's
    * solution (8 iterations at that code against 82, 26 with only the 187 code-independent nodes:
    * too many nodesets); noopiter (skips the plain Newton that fails at ff_cold: 32 against 65
    * CPU-s there for 62 operating points, but 43 against 29 at tt, not side by side); KLU (29
    * against 18 CPU-s) and device bypass (18 against 18; not side by side); itl1 (no effect on an
    * operating point here). Before the present cells (reference runs of 7f9f8b2's deck): itl2=200,
    * gminsteps=0 (source stepping: gains moved by up to 3.3e-4) and gshunt 1e-12..1e-14 were tried
    * and not adopted; the slicers' whole latches on the node had taken 411 fall-backs at ff_cold
    * (the front ends 74, a copy without the front ends' signal pair B, whose source floats behind
    * its off tail switch as in the slicer, 40), their gain tables the same.
    dc vk -15 15 1 vdif -0.1 0.1 0.2
    let vdd_ = v(sump) - v(sumn)
    let g = (vdd_[31,61] - vdd_[0,30]) / 0.2
    let cm = (v(sump) + v(sumn)) / 2
    let i = 0
    foreach k -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let idx = $k + 15
      let gk = g[idx]
      if $k eq -15
        echo "$k $&gk" > gains_{$t}_others{$oth}.txt
      else
        echo "$k $&gk" >> gains_{$t}_others{$oth}.txt
      end
    end
    let g15 = g[30]
    let cm15 = cm[61]
    echo "sweep $t, other taps at $oth: gain at +15 = $&g15"
    echo "sum_cm_v = $&cm15"
  end
end
.endc
.end
