* slicer: input swap, static preamplifier, StrongARM comparator and SR output latch.
* Decides sign( s - (thp-thn) ) on the rising edge of clk, with s = (inp-inn) when es = 0 and
* s = -(inp-inn) when es = 1: q = 1 when s > (thp-thn).
* Path: inp/inn -> PMOS swap (es) -> gp/gn -> preamp (signal pair gp/gn and threshold pair
* thp/thn into shared resistor loads) -> xp/xn -> StrongARM -> om/op -> inverters -> push-pull SR
* latch with keeper -> q/qb.
* Driven by the summing node sump/sumn (CM vcms = 0.75 VDD, ~250-500 ohm and ~200 fF a side) and,
* for the error slicer, by the ladder (thp/thn about vcms); data slicers tie thp = thn = vcms and
* es = vss (their swap switches sit in the straight position, so all three slicers load the
* summing node alike). clk is CMOS 0/VDD at 1 GHz (ck: even and error slicers, ckb: odd).
* q/qb drive one demux flop D.
* Budget (architecture, sect. 3): offset sigma <= 8 mV untrimmed (DR18); 5 mV resolved in
* <= 250 ps (clk rising to q) at ss_hot; kickback <= 10 mV at the summing node; es reverses the
* signal inputs ahead of every device that carries current, so the error slicer's own offset
* changes sign with es and cancels between the '1' and '0' tests of the offset loop (DR20).
*
* Why a swap switch and not a second, crossed pair with a steered tail: a second pair has its own
* mismatch, so the two tests would see different offsets and only their difference's half would
* cancel (sigma/sqrt(2) left); the switches carry no DC current, so their mismatch adds no offset.
* Why a preamplifier: the StrongARM's input pair swings from cut-off (reset) into deep triode
* (decision) every cycle; its channel charge, ~W*L*Cox*(Vgs-Vt) ~ 15 fC a device, was the kick on
* the summing node (28-50 mV single-ended with the pairs on the node). The preamp's pairs stay in
* saturation at a constant current, so the summing node sees only their Cgd to the preamp's
* outputs, which the StrongARM kicks. Its gain also gives the latch a larger start (clk-to-q).
*
* Swap switches sized against the summing node: W=2 keeps the input capacitance at ~22 fF (the
* StrongARM that sat on the node before had 21 fF); the switch's ~4 kohm into the preamp's gate
* puts a pole at ~1.9 GHz inside the slicer at ss_hot (W=4: ~3.5 GHz but 32 fF, which the summer's
* bandwidth cannot afford). With the preamp's output pole, the path from an ideal source to xp/xn
* has 1.60 GHz at ss_hot and 1.83 GHz at tt (scratch AC runs, clk low as before a decision): a
* pole after the summing node that the summing-node eye figures do not see, and a delay the
* slicer's aperture must carry. Preamp: gain 1.74 tt, 1.51 ss_hot; ~0.2 mA a pair.
* Schematic figures (benches/slicer.sp, three slicers on a 480 ohm / 206 fF node), tt / ss_hot /
*   ff_cold: clk-to-q at 5 mV 182 / 243 / 137 ps; kickback 0.79 / 0.70 / 1.05 mV single-ended
*   (38 / 28 mV at tt / ss_hot with the StrongARM's pairs on the node); input 23.2 / 22.0 / 24.8 fF;
*   0.69 / 0.59 / 0.83 mA a slicer (was 0.24 mA, dynamic only).
* Offset (benches/slicer_os.sp, tt, 20 mismatch samples, schematic): sigma 7.24 mV, mean -3.0 mV;
*   with es = 1 it reverses to the last 0.02 mV (DR20).
* Junction areas: diffusion 0.29 um beyond the gate; nf=1: ad=as=0.29*W, pd=ps=2*(W+0.29);
* nf fingers: ad=as=0.29*W, pd=ps=W+0.58*nf (shared inner diffusions, gate edges not counted).
.subckt slicer inp inn thp thn es clk q qb vdd vss

* ---- input swap (es). PMOS switches: the inputs sit at vcms = 0.75 VDD (1.28-1.42 V), where a
* pmos with its gate at 0 has ~1.3 V of drive and an nmos with its gate at VDD only ~0.45 V.
* W=2 L=0.15: ~4 kohm into the preamp's ~20 fF gate load (see the header); junctions ~1.5 fF a
* side on the summing node. esb = not es (minimum inverter; es is static).
XMsi1 esb es vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsi2 esb es vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* straight (on when es = 0)
XMw1 gp es  inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMw2 gn es  inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* crossed (on when es = 1)
XMw3 gn esb inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMw4 gp esb inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- preamp: two NMOS pairs into one pair of res_high_po loads.
* signal pair: W*L = 2.4 um^2 for 2.66 mV Vt sigma a device (kit mismatch model: 3.356 mV.um
* over sqrt(W*L) times its geometry factor, 1.23 at W=8 L=0.3); L=0.3 keeps that factor at 1.2
* instead of 1.42 at L=0.15. Its gate area is what the summing node can carry (see the header).
* threshold pair: the signal pair's W/L (15/0.6 against 8/0.3) at the same current and CM, so the
* same gm: thp-thn subtracts 1:1 (scratch bisection: 5 mV on a threshold gate moves the decision
* by 5.04 mV at tt, 5.03 at ss_hot); four times the area (1.2 mV a device) because it does not
* load the summing node. thp pulls the xp side down like gn does.
* Offset, input-referred (tt): the sensitivity of the decision to a Vt step on each device
* (scratch bisections) times that device's kit mismatch sigma, pairs counted twice:
*   signal pair 1.00 x 2.66 mV -> 3.8 mV; threshold pair 1.0 x 1.2 -> 1.7; StrongARM pair
*   0.53 x 4.5 -> 3.4; latch nmos (lvt W=8) 0.23 x 7.4 -> 2.4; loads 1.97 mV per % x 0.59% -> 1.2;
*   latch pmos 0.014 (nothing): sum of squares 6.0 mV (benches/slicer_os.sp measures it in
*   mismatch). The first build (latch W=4, StrongARM behind a gain of 1.3, threshold pair as the
*   signal pair) came to 8.8 by this count and 9.2 mV in the 20-sample run.
XM1 xn gp spa vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM2 xp gn spa vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM3 xp thp spb vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 nf=4 ad=4.35 as=4.35 pd=17.32 ps=17.32
XM4 xn thn spb vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 nf=4 ad=4.35 as=4.35 pd=17.32 ps=17.32
* tails: one res_high_po per pair, w=2 l=10 (~1.9 kohm, ~0.2 mA at tt). No bias port: the current
* is (vcms - Vgs)/RT, and the loads' drop RL*I = (vcms - Vgs)*RL/RT follows a resistor ratio at
* every corner
XRTa spa vss vss sky130_fd_pr__res_high_po w=2 l=10
XRTb spb vss vss sky130_fd_pr__res_high_po w=2 l=10
* loads: res_high_po w=2 l=8 (~1.5 kohm), each carries half of both pairs' currents: xp/xn sit
* ~0.35-0.4 V below VDD, the StrongARM's input CM (1.36 V at ss_hot). Gain 1.74 tt, 1.51 ss_hot;
* l=9 gave 1.66 at ss_hot but 1.42 GHz, l=7 1.34 and more of the StrongARM's offset
XRLp vdd xp vss sky130_fd_pr__res_high_po w=2 l=8
XRLn vdd xn vss sky130_fd_pr__res_high_po w=2 l=8

* ---- StrongARM
* clocked tail: W=16 so the common source falls to ~0 within the clk edge; L minimum for speed
XMt  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64
* input pair: behind the preamp's gain its mismatch counts ~0.53; W=8 L=0.15 for speed (W=4 with
* a W=8 tail gave 290 ps clk-to-q at ss_hot; W=16 loads the preamp's outputs with twice the gate
* and cut its bandwidth to 1.24 GHz at ss_hot, for no less offset: its share is set by the gain)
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
Cw_gp  gp  vss 1.2f
Cw_gn  gn  vss 1.2f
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
