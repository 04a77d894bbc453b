* clk_buf: CML-to-CMOS clock buffer with /2 /4 /8 dividers, one per lane.
* Driven by clk_dly's CML output (differential, CM 1.30-1.50 V, >= 0.4 V pp diff, 1 GHz,
* ~500 ohm per side). Drives ck (even and error slicers, demux) and ckb (odd slicer, demux),
* ck500 and ck250 (demux word strobe), ck125 (gwafir_ctrl's clock, long met2 run).
* Budget (architecture sect. 2, 3): ck/ckb duty error <= 3%, skew <= 10 ps; /2 /4 /8 with
* active-low reset rstb; no runt pulse when the input phase steps by one cd LSB (DR5).
*
* Structure: two NMOS-input mirror amplifiers with their inputs swapped (one per phase), so the
* rising and falling edges of ck each come from the same kind of edge of one amplifier as ckb's;
* three inverters per phase, with weak cross-coupled inverter pairs between the phases at the
* first two inverter outputs and on ck/ckb, which pull the ck and ckb crossings together (skew, duty).
* ckb carries a dummy equal to one slicer's clock input, because ck drives two slicers and ckb one.
* Why ck and ckb overlap: ck rises on amplifier B's falling output (its input pair pulls down) and
* falls on its rising one (its mirror pulls up), ckb likewise on amplifier A; the two kinds of edge
* differ, so each output's rising edge came early and its falling edge late, most at slow MOS: with
* inverter 1 at Wp/Wn = 2 and the real slicers on ck/ckb the overlap was 16.5 ps at ss / 1.71 V /
* -40 C against +1.2 ps the other way at ff_cold (benches/clk_buf.sp, scratch runs).
* Inverter 1 is therefore balanced (Wp = Wn, its threshold low: a rising input crosses it early,
* a falling one late), which takes back most of the overlap where the mirror is slowest; the output
* drivers' P/N ratio centres what is left over the corners, and a cross-coupled pair on ck/ckb
* halves the rest.
* Dividers: synchronous twisted rings of kit standard cells clocked by ckd (a copy of ck), so ck500, ck250 and ck125
* all change a fixed clock-to-q after the same ck rising edge; rstb is released through a two-flop
* synchroniser on ck, so a rstb edge near a ck edge cannot leave the counter metastable.
* Schematic figures, benches/clk_buf.sp with the lane's three slicers (cells/slicer.spice) and the
* demux's clock buffers on ck/ckb, tt / ss_hot / ff_cold: skew 0.63 / 2.70 / 3.98 ps, duty error
* 0.05 / 0.27 / 0.37%, shortest pulse on a one-LSB phase step 473.7 / 471.5 / 470.3 ps, 2.01 / 1.85 /
* 2.24 mA, ck125 0.65 / 0.90 / 0.50 ns after ck; at the crossings (benches/corners.toml) x_ss_cold /
* x_ff_hot / x_ss_rclo / x_ff_rchi: skew 0.53 / 3.52 / 4.93 / 4.85 ps, duty <= 0.50%, shortest pulse
* >= 469.2 ps, ck125 <= 0.95 ns after ck.
* Kit standard cells (sky130_fd_sc_hd) are instantiated by name; they are simulated from their
* extracted layouts (signoff/gwafir.toml).
.subckt clk_buf inp inn rstb ck ckb ck500 ck250 ck125 vdd vss

* ---- local bias (no bias port): kit poly resistor into a diode nfet, ~50 uA at tt.
* R = (VDD - Vgs) / 50 uA ~ 21 kohm: res_high_po w=0.35 l=22 (~63 squares x 325 ohm, heads small)
XRb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=22
* reference diode: L=0.5 like the lane's tails for matching; W=2 gives Vgs ~0.75 V at 50 uA
XMb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- amplifier A (inp on the diode side): oa rises when inp > inn -> ckb after 3 inversions
* tail 6x the reference (~300 uA): slews the ~15 fF output node by 1.2 V in ~60 ps
XMta ta nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* input pair: W=4 L=0.15 gives gm ~2 mS at 150 uA, gain ~10 into the mirror's output resistance
XM1a da inp ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2a oa inn ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load: W=4 keeps the diode node near VDD-0.8 V so the input pair stays saturated
XM3a da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4a oa da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- amplifier B (inputs swapped): ob rises when inn > inp -> ck after 3 inversions
XMtb tb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1b db inn tb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2b ob inp tb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3b db db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4b ob db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- inverter 1 (small, light load on the amplifier output): Wp = Wn = 1.5 puts its threshold low
* in the amplifier's swing, so the mirror's late rising edge crosses it early and its early falling
* edge late (see above: Wp/Wn = 2 left 16.5 ps of overlap at ss / 1.71 V / -40 C)
XM5an a1 oa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5ap a1 oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5bn b1 ob vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5bp b1 ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* cross-coupled pair a1<->b1: about 1/2 of inverter 1's PMOS, strong enough to align, weak enough
* that the amplifiers still flip it
XM6an b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6ap b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6bn a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6bp a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- inverter 2: fan-out ~3 from inverter 1
XM7an a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7ap a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7bn b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7bp b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cross-coupled pair a2<->b2: 1/3 of inverter 2
XM8an b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8ap b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8bn a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8bp a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- output drivers: ck ~140 fF (two slicers' clock inputs ~45 fF each, the demux's clock
* buffer ~5 fF, ~200 um of met2 inside and ~130 um outside the cell, 30 + 20 fF), ckb alike (one
* slicer and the dummy). nfet W=8 gives ~50 ps edges at ss_hot; pfet W=25 (3.1x, not 2x): the
* ratio that centres the rise-against-fall balance over the corners with inverter 1 balanced
* (W=22 with inverter 1 balanced and the pair below: 9.0 ps the other way at ff / 1.89 V / -40 C
* with high passives, 0.6 ps at ss / 1.71 V / 125 C with low ones; W=16, with inverter 1 at
* Wp/Wn = 2, the rising edges 9.5 ps late at tt, doc/failures.md)
XM9an ckb a2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16
XM9ap ckb a2 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XM9bn ck b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16
XM9bp ck b2 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
* cross-coupled pair ck<->ckb: about 1/3 of the drivers (nfet W=3, pfet W=8); while one output is
* early it fights it with the other, halving the skew left by the corners (with W=2 / 5.5 and
* inverter 1 at Wp/Wn = 2: 15.9 -> 8.6 ps at ss / 1.71 V / -40 C); costs ~0.17 mA at tt
XMxan ckb ck vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMxap ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16
XMxbn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMxbp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16

* ---- divider clock ckd: its own inverter off b2, in phase with ck, so the nine divider flops do
* not load ck (~25 fF with their wire: nfet W=2, pfet W=4); the same inverter on a2 (output unused)
* keeps a2 and b2 loaded alike
XM10bn ckd b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10bp ckd b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10an ckdb a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10ap ckdb a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- dummy slicer clock input on ckb (ck drives the even and error slicers, ckb the odd one):
* the gates of one slicer's clock input (cells/slicer.spice): clocked tail nfet W=16 nf=8, the
* StrongARM's four reset pfets W=2 and two equalisers W=1 (here one pfet W=10 nf=5)
XMdn vss ckb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64
XMdp vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32

* ---- reset synchroniser: rstb asserts the dividers at once, releases them on a ck edge
Xs1 ckd vdd rstb vss vss vdd vdd rs1 sky130_fd_sc_hd__dfrtp_1
Xs2 ckd rs1 rstb vss vss vdd vdd rsb sky130_fd_sc_hd__dfrtp_1
* ---- synchronous /2 /4 /8 with no gate between flops: a flop's D is another flop's output, so each
* path is one clock to Q (0.3-0.6 ns as laid out, ff_cold to ss_hot) and a setup inside the 1 ns of
* ckd. A binary counter's xor and and2 after the clock to Q passed 1 ns at ss_hot. /2 toggles; /4 and
* /8 are twisted rings of 2 and 4 flops, which from reset (all 0) give the binary counter's bits: q1
* rises on the 2nd ckd edge and falls on the 4th, q2 rises on the 4th and falls on the 8th
Xf0 ckd q0n rsb vss vss vdd vdd q0 q0n sky130_fd_sc_hd__dfrbp_1
Xf1a ckd q1n rsb vss vss vdd vdd q1a sky130_fd_sc_hd__dfrtp_1
Xf1b ckd q1a rsb vss vss vdd vdd q1 q1n sky130_fd_sc_hd__dfrbp_1
Xf2a ckd q2n rsb vss vss vdd vdd q2a sky130_fd_sc_hd__dfrtp_1
Xf2b ckd q2a rsb vss vss vdd vdd q2b sky130_fd_sc_hd__dfrtp_1
Xf2c ckd q2b rsb vss vss vdd vdd q2c sky130_fd_sc_hd__dfrtp_1
Xf2d ckd q2c rsb vss vss vdd vdd q2 q2n sky130_fd_sc_hd__dfrbp_1
* output buffers: ck500, ck250 go ~50 um to the demux; ck125 ~1 mm (~150 fF) to the
* controller through buf_8, which keeps ck125 within 1 ns of ck at ss_hot (buf_4: 1.02 ns)
Xb0 q0 vss vss vdd vdd ck500 sky130_fd_sc_hd__buf_2
Xb1 q1 vss vss vdd vdd ck250 sky130_fd_sc_hd__buf_2
Xb2 q2 vss vss vdd vdd ck125 sky130_fd_sc_hd__buf_8

* ---- wire loads (estimates, met1/met2 ~0.15 fF/um)
* amplifier inputs: ~60 um of met2 from clk_dly
Cw_inp inp vss 9f
Cw_inn inn vss 9f
* amplifier outputs to inverter 1: ~10 um of met1
Cw_oa oa vss 1.5f
Cw_ob ob vss 1.5f
* divider clock: ~50 um of met1 over nine flops
Cw_ckd ckd vss 7.5f
Cw_ckdb ckdb vss 7.5f
* ck and ckb: ~200 um of met2 across the three slicers and the demux
Cw_ck ck vss 30f
Cw_ckb ckb vss 30f
* divider outputs: ck500, ck250 ~50 um to the demux; ck125 ~1 mm of met2 to gwafir_ctrl
Cw_ck500 ck500 vss 7.5f
Cw_ck250 ck250 vss 7.5f
Cw_ck125 ck125 vss 150f
.ends clk_buf
