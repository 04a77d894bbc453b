* slicer: StrongARM comparator with a second (threshold) input pair and an SR output latch.
* Decides sign( (inp-inn) - (thp-thn) ) on the rising edge of clk: q = 1 when (inp-inn) > (thp-thn).
* StrongARM outputs om/op -> inverters -> push-pull SR latch with keeper -> q/qb.
* Driven by the summing node sump/sumn (CM vcms = 0.75 VDD, ~250-500 ohm and ~200 fF a side) and,
* for the error slicer, by the ladder (thp/thn about vcms); data slicers tie thp = thn = vcms.
* clk is CMOS 0/VDD at 1 GHz (ck: even and error slicers, ckb: odd). q/qb drive one demux flop D.
* Budget (architecture, sect. 3): offset sigma <= 8 mV untrimmed; 5 mV resolved in <= 250 ps
* (clk rising to q) at ss_hot; kickback <= 10 mV at the summing node; ~15-25 fF input per side.
* Offset estimate (Pelgrom, kit matching constant for nfet_01v8: 3.356 mV.um per device, times the
* kit's geometry factor (0.064/L+0.992)(0.245/W+0.965)(0.056/WL+0.999) = 1.23 at W=8 L=0.3):
*   one device 3.356*1.23/sqrt(8*0.3) = 2.66 mV; a pair sqrt(2)*2.66 = 3.8 mV;
*   input pair and threshold pair (equal gm, both referred 1:1) sqrt(2)*3.8 = 5.3 mV;
*   latch devices add after the input pair's integration gain; no mismatch run has been made yet.
* Schematic figures (benches/slicer.sp, three slicers on a 480 ohm / 206 fF node): clk-to-q at 5 mV
*   208 ps tt, 276 ps ss_hot (budget 250: a miss), 160 ps ff_cold; 0.24 mA at 1 GHz.
* Junction areas: diffusion 0.29 um beyond the gate; nf=1: ad=as=0.29*W, pd=ps=2*(W+0.29);
* nf fingers: ad=as=0.29*W, pd=ps=W+0.58*nf (shared inner diffusions, gate edges not counted).
.subckt slicer inp inn thp thn es clk q qb vdd vss
* es: reverses the signal inputs (the error slicer's '0' test, DR20); not wired yet: the input swap is still to be built

* clocked tail: W=16 so the common source falls to ~0 within the clk edge (two pairs of W=8 above);
* L minimum for speed
XMt  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64

* signal pair: W*L = 2.4 um^2 for 2.66 mV Vt sigma a device (header); L=0.3 keeps the kit's
* short-channel mismatch factor at 1.2 instead of 1.42 at L=0.15; Cgs ~ 15 fF a side
XM1  dip inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM2  din inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
* threshold pair: same size and CM as the signal pair so its gm is equal and thp-thn subtracts 1:1;
* thp pulls the inn side, thn the inp side
XM3  din thp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XM4  dip thn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32

* regenerative latch: nmos lvt W=4 (lower Vt turns them on earlier as om/op sag together, and more
* gm for a short regeneration time constant at ss_hot); pmos W=4 (lvt pfets need L >= 0.35)
XM5  om  op dip vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XM6  op  om din vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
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

* output inverters: s = not om, r = not op (nmos 1 / pmos 2, small: they load om/op); sb, rb
* one more inversion for the pull-ups. om and op each see one inverter input, the same whatever
* the last decision was: an SR gate or driver on om/op directly gives a state-dependent load and
* Miller feedback from q while om/op sag together, which showed as hysteresis (docs/failures.md)
XMi1 s   om  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 s   om  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi3 r   op  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi4 r   op  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi5 sb  s   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi6 sb  s   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi7 rb  r   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
