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
* points at ff_cold fell back to gmin stepping (74 with the front ends; cost below): a statically
* clocked latch is a bistable circuit that carries no DC current, on which Newton's iteration from
* the last point fails. The front end keeps the devices the node does see at DC (their gates, overlaps and
* junctions) at the operating point the slicer holds them at.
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
* Solver settings of every analysis here (the cost and the reference runs at the sweeps, below):
* reltol 1e-6, and a nodeset on each side of the summing node, taken from
* this run's own first operating point (every tap at code 0, the inputs at their CM): ns_sump and
* ns_sumn start at 0.75 VDD, where bias_gen puts vcms, for that first operating point only.
.options reltol=1e-6
.param ns_sump={0.75*vdd} ns_sumn={0.75*vdd}
.nodeset v(sump)={ns_sump} v(sumn)={ns_sumn}
.control
op
let vh0 = v(vdd)
set vh = "$&vh0"
* the summing node's nodesets from this operating point, then the circuit read again with them
* (a sample keeps its mismatch across alterparam and reset)
let ns0p = v(sump)
let ns0n = v(sumn)
set nsp = "$&ns0p"
set nsn = "$&ns0n"
alterparam ns_sump = $nsp
alterparam ns_sumn = $nsn
reset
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
    * Cost. Under signoff's start-up (ngbehavior=hsa) ngspice solves every point of a dc sweep as
    * an operating point of its own from the junction guess, not by Newton iteration from the point
    * before (the HSPICE-compatible sweep; a deck of one mult_bit under ngbehavior=a, not the kit's
    * setting, takes ~2 iterations a point): 496 operating points a run, ~46 iterations each at tt
    * with the default settings, most of them in evaluating the devices (mult_bit's logic, 23 MOS a
    * bit, is near half of the 727). A nodeset on the summing node holds the slowest part of that
    * start: from this run's own operating point (above) it takes the iterations at tt from 22,710 to
    * 14,330, a mismatch sample's (seed 3) from 35,273 to 26,836 and ss_hot's from 17,008 to 14,434;
    * at ff_cold, where plain Newton iteration fails on every point from the junction guess and each
    * goes to gmin stepping (mult_bit's W=1 single-finger switches XScn and XSbn and the slicer
    * front ends' esb inverter, doc/failures.md), from 114,162 to 127,141. Side by side, one thread
    * each, 4 runs on an idle 8-core machine: tt 106.3 -> 54.0 CPU-s, the sample 153.3 -> 114.7 (hand
    * runs of signoff's decks of this bench with and without the nodesets, cells of 27d0dbf); in the
    * CI run of 911c2aa the bench took 46.3 CPU-minutes (85.8 to 103.5 in the CI runs before). The
    * nodeset is released before the last Newton phase, which then stops at the first step under
    * reltol: at the default reltol (1e-3) the gain tables moved by up to 1.3e-4, so reltol is 1e-6,
    * where every table and printed figure equals a reference run without nodesets at reltol 1e-6
    * (and the default) to 1e-12 in gain at tt, ss_hot, ff_cold and the samples, but for one last
    * printed digit (1e-6 or 1e-7) on a rounding edge.
    * Tried and not kept: device bypass (with the nodesets: tt 54 -> 49 CPU-s, but at ff_cold three
    * of the eight sweeps ended on a false operating point, the summing node's CM at 0.29 V and the
    * gain 6e-5: bypass skips a device's evaluation while its voltages move by less than the
    * tolerance, which gmin stepping's small steps allow); KLU (with the nodesets and bypass: ss_hot
    * 14,434 -> 47,304 iterations, 176 points to gmin stepping against 0); the sweeps as a loop of
    * alter and op (a sample: 22 points to gmin stepping against 139, 23,319 iterations against
    * 38,988, yet the same time: each op re-reads the models' temperature and reorders the matrix,
    * ~0.11 s a point); nodesets on more nodes (the replica loops, CMFB, bias: each nodeset costs
    * time in every iteration it holds, 114 of them x4.6 a load; the three slicer front ends' esb
    * with vcas +34% at tt for no fewer iterations; vcas alone helps most samples but sends others'
    * points to gmin stepping, doc/failures.md); the summing node's nodesets at
    * vcms with reltol 1e-7 and none from the run's own operating point (CI run of d0b41a0: 99.2
    * CPU-minutes against 85.8, ff_cold 1,130 against 635 CPU-s); itl2=200, noopiter (at tt every
    * point to gmin stepping), gminsteps=0 (source stepping moved the gains by up to 3.3e-4),
    * gshunt 1e-12..1e-14. The slicers' front ends as loads, not the whole slicers: with the latches
    * 411 of the 496 points at ff_cold went to gmin stepping (a statically clocked latch is bistable
    * and carries no DC current), 74 with the front ends, the same gain tables to 1e-12.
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
