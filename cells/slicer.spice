* slicer: static preamplifier with a steered pair of signal pairs (es), StrongARM comparator and
* SR output latch.
* Decides sign( s - (thp-thn) ) on the rising edge of clk, with s = (inp-inn) when es = 0 and
* s = -(inp-inn) when es = 1: q = 1 when s > (thp-thn).
* Path: inp/inn -> preamp (signal pair A straight or pair B crossed, chosen by es through their
* tails, and the threshold pair thp/thn, all under cascodes into shared resistor loads) -> xp/xn
* -> StrongARM -> om/op -> inverters -> push-pull SR latch with keeper -> q/qb.
* Driven by the summing node sump/sumn (CM vcms = 0.75 VDD, ~250-500 ohm and ~200 fF a side) and,
* for the error slicer, by the ladder (thp/thn about vcms); data slicers tie thp = thn = vcms and
* es = vss. Every slicer carries both signal pairs on the summing node, so all three load it
* alike. clk is CMOS 0/VDD at 1 GHz (ck: even and error slicers, ckb: odd). q/qb drive one
* demux flop D.
* Budget (architecture, sect. 3): offset sigma <= 8 mV untrimmed (DR18); 5 mV resolved in
* <= 250 ps (clk rising to q) at ss_hot; kickback <= 10 mV at the summing node; es reverses the
* signal inputs so that the error slicer's own offset cancels between the offset loop's '1' and
* '0' tests (DR20).
*
* Why a preamplifier: the StrongARM's input pair swings from cut-off (reset) into deep triode
* (decision) every cycle; its channel charge, ~W*L*Cox*(Vgs-Vt) ~ 15 fC a device, was the kick on
* the summing node (28-50 mV single-ended with the pairs on the node). The preamp's pairs stay in
* saturation at a constant current under cascodes, so the summing node sees neither the
* StrongARM's charge nor its kick on xp/xn. Its gain also shrinks the StrongARM's share of the
* offset and gives the latch a larger start (clk-to-q).
* Why a steered second pair and not a swap switch ahead of one pair: a PMOS swap (the only switch
* that conducts at 0.75 VDD) of W=2 put ~4 kohm in series with the pair's ~20 fF; that series RC
* is a lossy load on the summing node near its corner frequency and cut the summer's bandwidth at
* ss_hot from 1.45 to 1.24 GHz (benches/summer.sp), and it put a 1.9 GHz pole inside the slicer;
* a wider switch adds its junctions to the node instead. The price of the steered pair: pairs A
* and B have their own mismatch, so between the two tests the signal pairs' offsets cancel only
* to (Vos_A - Vos_B)/2 (sigma 3.8/sqrt(2) = 2.7 mV), while the threshold pair, loads, StrongARM
* and latch (the rest) cancel exactly; the switch version left 0.02 mV (benches/slicer_os.sp).
*
* Preamp: gain 1.95 tt, 1.63 ss_hot; path from an ideal source to xp/xn 3.3 GHz tt, 2.5 GHz
* ss_hot (scratch AC runs, clk low as before a decision); ~0.2 mA a pair, two pairs on.
* Schematic figures (benches/slicer.sp, three slicers on a 480 ohm / 206 fF node), tt / ss_hot /
*   ff_cold: clk-to-q at 5 mV 182 / 242 / 137 ps; kickback 0.56 / 0.42 / 0.70 mV single-ended,
*   the same with es = 1 (38 / 28 mV at tt / ss_hot with the StrongARM's pairs on the node);
*   input 25.7 / 26.2 / 25.9 fF at 1 GHz (imaginary part; the summer's bandwidth, above, is the
*   figure that counts); 0.64 / 0.54 / 0.77 mA a slicer (was 0.24 mA, dynamic only).
* Offset (benches/slicer_os.sp, tt, 20 mismatch samples, schematic): sigma 7.53 mV (mean -1.4);
*   what the error slicer's two tests leave (DR20): sigma 2.22 mV.
* Junction areas: diffusion 0.29 um beyond the gate; nf=1: ad=as=0.29*W, pd=ps=2*(W+0.29);
* nf fingers: ad=as=0.29*W, pd=ps=W+0.58*nf (shared inner diffusions, gate edges not counted).
.subckt slicer inp inn thp thn es clk q qb vdd vss

* ---- es: esb = not es (minimum inverter; es is static)
XMsi1 esb es vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsi2 esb es vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- preamp: signal pairs A and B (one conducts) and the threshold pair, under cascodes, into
* one pair of res_high_po loads.
* signal pairs: W*L = 2.4 um^2 for 2.66 mV Vt sigma a device (kit mismatch model: 3.356 mV.um
* over sqrt(W*L) times its geometry factor, 1.23 at W=8 L=0.3); L=0.3 keeps that factor at 1.2
* instead of 1.42 at L=0.15. Their gate area is what the summing node can carry. The pair whose
* tail is off has its source float up to its gates' level less a Vt: its channel is off and the
* summing node sees its overlaps only.
* signal pair A, straight: conducts when es = 0 (its tail switch on esb)
XM1 cn inp spa vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM2 cp inn spa vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
* signal pair B, crossed onto the loads: conducts when es = 1 (its tail switch on es)
XM1b cp inp spc vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM2b cn inn spc vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
* threshold pair: the signal pairs' W/L (15/0.6 against 8/0.3) at the same current and CM, so the
* same gm: thp-thn subtracts 1:1 (scratch bisection, switch version: 5 mV on a threshold gate
* moved the decision by 5.04 mV at tt, 5.03 at ss_hot); four times the area (1.2 mV a device)
* because it does not load the summing node. thp pulls the xp side down like inn does in pair A.
XM3 xp thp spb vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 nf=4 ad=4.35 as=4.35 pd=17.32 ps=17.32
XM4 xn thn spb vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 nf=4 ad=4.35 as=4.35 pd=17.32 ps=17.32
* cascodes: one a side, gate at VDD, shared by pairs A and B (their drains meet at cp/cn). They
* hold the signal pairs' drains still, so the summing node sees their Cgd without the preamp's
* gain (Miller), and the off pair's drains sit on a quiet node: the summer's bandwidth at ss_hot
* is 1.446 GHz with them, 1.416 without (benches/summer.sp; 1.454 with the StrongARM on the node).
* W=8 L=0.15, source ~0.9 V at tt, ~0.8 V at ss_hot (the signal pairs keep >= 0.3 V of Vds)
XMcp xp vdd cp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XMcn xn vdd cn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
* tails: one res_high_po per pair, w=2 l=10 (~1.9 kohm, ~0.2 mA at tt). No bias port: the current
* is (vcms - Vgs)/RT, and the loads' drop RL*I = (vcms - Vgs)*RL/RT follows a resistor ratio at
* every corner
XRTa spa ta vss sky130_fd_pr__res_high_po w=2 l=10
XRTc spc tc vss sky130_fd_pr__res_high_po w=2 l=10
XRTb spb tb vss sky130_fd_pr__res_high_po w=2 l=10
* tail switches: nmos W=4, ~0.15 kohm at VDD on the gate (~30 mV, 1.5% of the tail's drop); the
* threshold pair's is always on, so the tails match
XMta ta esb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMtc tc es  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMtb tb vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
* loads: res_high_po w=2 l=10 (~1.9 kohm), each carries half of the two conducting pairs'
* currents: xp/xn sit ~0.4 V below VDD, the StrongARM's input CM (1.34 V at ss_hot). l=10 for
* gain (the StrongARM's share of the offset falls with it); l=8 gave 1.35 at ss_hot
XRLp vdd xp vss sky130_fd_pr__res_high_po w=2 l=10
XRLn vdd xn vss sky130_fd_pr__res_high_po w=2 l=10
* Offset, input-referred (tt), estimated on the switch version (same devices but the cascodes, gain
* 1.74): the sensitivity of the decision to a Vt step on each device (scratch bisections) times
* that device's kit mismatch sigma, pairs counted twice: signal pair 1.00 x 2.66 mV -> 3.8 mV;
* threshold pair 1.0 x 1.2 -> 1.7; StrongARM pair 0.53 x 4.5 -> 3.4; latch nmos (lvt W=8)
* 0.23 x 7.4 -> 2.4; loads 1.97 mV per % x 0.59% -> 1.2; latch pmos 0.014 (nothing): sum of
* squares 6.0 mV; the 20-sample run measured 7.24 (benches/slicer_os.sp). The first build (lvt
* latch W=4, gain 1.3-1.5, threshold pair the signal pair's size) came to 8.8 by this count and
* 9.22 mV in its 20-sample run.

* ---- StrongARM
* clocked tail: W=16 so the common source falls to ~0 within the clk edge; L minimum for speed
XMt  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64
* input pair: behind the preamp's gain its mismatch counts ~0.5 (0.53 at a gain of 1.74); W=8
* L=0.15 for speed (W=4 with a W=8 tail gave 290 ps clk-to-q at ss_hot; W=16, tried on the
* switch version, loaded the preamp's outputs with twice the gate and cut that path to 1.24 GHz
* at ss_hot for no less offset: its share is set by the gain)
XM5i dip xp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM6i din xn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32

* regenerative latch: nmos lvt (lower Vt turns them on earlier as om/op sag together, and more
* gm for a short regeneration time constant at ss_hot) W=8: the lvt's mismatch (5.456 mV.um) at
* W=4 was the largest share of the offset (5.5 mV); pmos W=4 (lvt pfets need L >= 0.35; their
* offset share is nil)
XM5  om  op dip vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM6  op  om din vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM7  om  op vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XM8  op  om vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16

* reset (clk low): outputs and input-pair drains to VDD; W=2 restores a node discharged to 0 well
* within the 500 ps low phase at ss_hot; the W=1 equalisers clear what the last decision leaves
* (a residue of a few mV reads as hysteresis on a 5 mV input)
XM9  om  clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 op  clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 din clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe1 om  clk op  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2 dip clk din vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters: s = not om, r = not op (nmos 1 / pmos 3: small, they load om/op; the pmos
* the stronger so s rises as soon as om falls below ~0.8 V, above which om and op sag together
* before they part); sb, rb one more inversion for the pull-ups (nmos 2 / pmos 2: sb falls fast). om and op each see one inverter input, the same whatever
* the last decision was: an SR gate or driver on om/op directly gives a state-dependent load and
* Miller feedback from q while om/op sag together, which showed as hysteresis
XMi1 s   om  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 s   om  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi3 r   op  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi4 r   op  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi5 sb  s   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi6 sb  s   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi7 rb  r   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi8 rb  r   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR latch, push-pull form: q up through a pmos on sb (om fell), down through an nmos on r
* (op fell); qb the mirror. In reset s=r=0, sb=rb=VDD: all drivers off, the keeper holds.
* drivers: pmos W=3 / nmos W=2 for ~30 ps edges into a flop D and ~70 um of wire
XMa1 q   sb  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMa2 q   r   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1 qb  rb  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb2 qb  s   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeper: weak cross-coupled inverters hold q/qb through the reset phase (drivers all off);
* W=0.42 L=0.3, so the drivers overpower them by > 5x
XMk1 q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk2 q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk3 qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk4 qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads (estimates, removed once drawn; met1/met2 ~0.15 fF/um)
* internal nodes ~8 um of met1 each; clk ~20 um of met1 inside the cell; q/qb ~70 um of met2 to
* the demux flop
Cw_xp  xp  vss 1.2f
Cw_xn  xn  vss 1.2f
Cw_dip dip vss 1.2f
Cw_din din vss 1.2f
Cw_om  om  vss 1.2f
Cw_op  op  vss 1.2f
Cw_tail tail vss 1.2f
Cw_s   s   vss 0.6f
Cw_r   r   vss 0.6f
Cw_sb  sb  vss 0.6f
Cw_rb  rb  vss 0.6f
Cw_clk clk vss 3f
Cw_q   q   vss 10f
Cw_qb  qb  vss 10f
.ends slicer
