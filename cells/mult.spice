* mult: signed 5-bit CT-FIR multiplier (sign-magnitude, s = 1 negative), one of four on the
* summing node of `summer` (cursor, post, left FEXT, right FEXT).
* Driven DC-coupled by rx_in / dly_line / cr_diff (differential, CM 1.30-1.50 V, 0.3-0.6 V pp
* diff, ~250 ohm per side); drives sump/sumn, loaded by summer's RL, sinks and three slicers.
* Budget (architecture sect. 3): 1, 2, 4, 8 matched units; gm*Rdeg ~1-2; <= 2 mA at code 15;
* constant summing-node load over codes; monotonic and within 5% linearity over -15..+15.
* Topology after "A Low Voltage CMOS Multiplier for High Frequency Equalization" (Abbott, Plett,
* Rogers): swap switch at the input (sect. II, Fig. 3) so negative codes need no second set of
* stages; degenerated "LNA" unit with cascode (sect. III, Fig. 4, eq. 1); stages built from
* identical units, scaled by count (sect. III, last paragraph).
* Changes for this lane: the input is DC-coupled (no 10 pF coupling capacitor, sect. IV), and
* each unit carries a PMOS bleed at its cascode source that supplies ~3/4 of the input device's
* current, biased from an in-cell replica unit at the input CM. Without it four taps at
* code 15 would sink ~3.7 mA per side into the summing node, which a load held at
* vcms = 0.75 VDD (0.45 V below VDD) can only supply through a PMOS of >100 um (its drain
* would load the node by ~100 fF). With the bleed a unit puts ~1/4 of its current (its standing
* current) into the summing node while its full gm stays in the signal path. The standing current
* must stay above the unit's signal current on the negative peaks, or the stage's cascode cuts off
* (the fs hot compression, DR28): the summing node's DC room is derived in summer.spice, its
* figures a unit are in the datasheet.
* Unit: input nfet_01v8 W=0.75 L=0.15 at ~62 uA (tt, CM 1.42 V), Rdeg res_high_po w=0.5 l=6
* (~4.7 kohm with heads) -> Vs ~0.29 V, gm ~0.28 mS, gm*Rdeg ~1.3, Gm_eff = gm/(1+gm*Rdeg)
* ~0.12 mS per side (eq. 1 of the reference); the gain tracks RL/Rdeg across corners since
* both are res_high_po.
* Summing-node load (DR13, DR22): one shared cascode a stage and side, as the reference keeps its
* cascodes small (sect. III): the node sees 4 cascode drains a side per multiplier instead of 15,
* in fingers that share their drain strips (half the junction of 15 single devices), and the
* cascodes sit at the trunk end of the multiplier's row, so the trunk need not run along the
* units (floorplan in summer.spice). The input devices' gate load on gp/gn sets the other pole:
* L=0.15 W=0.75 keeps it small (~39 fF a side at 1 GHz with the swap switches, at the cursor input,
* tt), so rx_in, dly_line and cr_diff drive the load they were sized for. The small gate raises the
* units' Vt sigma (Pelgrom); the multiplier's linearity in mismatch stays far inside its 5% (mult
* bench, 20 samples at tt; datasheet).
* Swap switches are PMOS: an NMOS pass device cannot conduct at a 1.42 V CM from a 1.8 V gate.
* A magnitude bit switches its stage's cascode gates between vcas and vss and its bleed gates
* between vbp and vdd, so an off stage draws no current and the summing node sees the same
* cascode drains for every code.
* Code pins s, m3..m0: static CMOS 0/VDD. vcas: from bias_gen, 0.90 VDD (1.62 V at tt): keeps
* the input device saturated at ss_hot with a 1.50 V input CM (0.85 VDD left it at Vds = Vdsat)
* and the cascode >0.3 V above Vdsat at the negative swing peak.
*
* Structure: one unit subcircuit (mult_unit: input device, Rdeg, bleed), instanced by hand, 2^k
* units a side in stage k on the stage's cascode source x<side><k>, each instance on its own line
* so that each draws its own mismatch; one cascode a stage and side, W = 1 um a unit in fingers of
* 1 um; one bit subcircuit (mult_bit) a magnitude bit. A multiplier with another unit count (a
* FEXT tap with more reach) is this file with n units a stage: n unit lines, and the stage's
* cascode at w=n nf=n with its strip areas (even n: ad = 0.29*n/2, pd = 2.58*n/2, as =
* 0.29*(n/2+1), ps = 2.58*(n/2+1); one finger: 0.29 / 2.58 a side). Every stage's cascode must
* carry the same current a finger: a unit left off a stage whose cascode keeps its fingers gains
* ~0.8% a unit (the split of its signal current between the cascode's gm and the ~27 uS a unit
* of input-device and bleed output conductance at x moves with the cascode's current density).

* --- unit: one degenerated unit of one side (reference sect. III, Fig. 4), less its cascode
* g: input (gp or gn, after the swap switch); x: its stage's shared cascode source;
* bg: the stage's bleed gate (vbp on, vdd off)
.subckt mult_unit g x bg vdd vss
* input device: nfet_01v8 W=0.75 L=0.15, ~62 uA at tt: short for a small gate on gp/gn (see above);
* W for the cursor gain (0.55 at code 15, tt) inside 2 mA a multiplier. Its Vt mismatch is most of
* what is left of the summing node's DC offset (DR30): see summer.spice
XM x g r vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* Rdeg: res_high_po w=0.5 l=6, ~4.7 kohm with heads: gm*Rdeg ~1.3 (eq. 1 of the reference)
XR r vss vss sky130_fd_pr__res_high_po w=0.5 l=6
* bleed: pfet_01v8_lvt 3 fingers of W=1.5 L=0.5 on a ~0.5 kohm source resistor (res_high_po w=1 l=1,
* ~25 mV), set by the replica unit's loop (see mult) to 0.75-0.78 of the unit's current at every
* corner. L=0.5 keeps channel-length modulation from raising the share where its Vsd is large (fs
* hot); the replica loop takes the rest. The source resistor is small so that vbp sits above the
* units' x at sf hot, where a larger drop leaves the replica's cascode no room. Its rout keeps the
* unit's gm in the signal path.
XB x bg sb vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 nf=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRs vdd sb vss sky130_fd_pr__res_high_po w=1 l=1
.ends mult_unit

* --- bit: one magnitude bit's stage switches, ordered so that a code step keeps the signal and the
* summing node's current (DR29). m: the code bit (0/VDD, a register's output); cg = vcas while the
* stage conducts, else vss; bg = vbp while its bleeds are on, else vdd.
* Order, from two equal RC delays d (m1 = m after d, m2 = m after 2d):
*   turn-on  (m rises):  bleeds on at once (bg -> vbp), cascodes on at d (m1 rises);
*   turn-off (m falls):  cascodes off at 2d (m2 falls), bleeds off then, after them (the cascode's
*                        pull-down is W=1 into its gates, the bleed's pull-up W=0.42 into more gate).
* So a stage's bleeds are on before its cascodes conduct (the bleed gates, ~10 fF a unit, take
* ~2-3 ns to reach vbp through the switch while vbp recovers from the charge they dump on it), and
* on a carry (7 -> 8) the stage turning on conducts from d and those turning off until 2d: the
* cursor's signal never drops out. Switching every edge at once would let a stage conduct before its
* bleeds arrive (a CM dip) and drop the signal between stages on a carry (doc/failures.md). The
* code takes effect d later (~3 ns at tt), within a word.
.subckt mult_bit m cg bg vcas vbp vdd vss
* code inverter: pfet W=1, nfet W=0.5, minimum L (static loads only)
XIp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* delay d, twice: res_high_po w=0.35 l=80 (~75 kohm with heads) into a MIM 4x4 um (~35 fF),
* tau ~2.6 ns, into an inverter whose threshold is near VDD/2 (pfet W=1.5 against nfet W=0.5), so
* rising and falling edges take about the same d (~2.9 ns at tt, with the inverter); a MIM, not a
* MOS gate, for a capacitance that does not change with the level. m1 = m after d.
XR1 mb r1 vss sky130_fd_pr__res_high_po w=0.35 l=80
XC1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD1p m1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD1n m1 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2p m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2n m1b m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* m2 = m1 after d
XR2 m1b r2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XC2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD3p m2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD3n m2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nc = nor(m1, m2): low (cascodes on) from m1's rise to m2's fall; series pfets W=2
XNc1 ncx m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc2 nc m2 ncx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc3 nc m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNc4 nc m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nb = nor(m, m2), eb = not nb: bleeds on from m's rise to m2's fall
XNb1 nbx m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb2 nb m2 nbx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb3 nb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNb4 nb m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEp eb nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEn eb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode gate: pass pfet to vcas, pull-down nfet to vss, W=1 (stage 3's 16 um of cascode gate
* switch in ~0.2 ns, fast against d)
XScp vcas nc cg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XScn cg nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleed gate: transmission gate from vbp (~1.1 V), W=1 (W=0.42 left stage 3's bleed gates ~0.25 V
* above vbp 1.5 ns after the edge); pull-up pfet to vdd, W=0.42, slower than the cascode's
* pull-down, so the bleeds stop after the cascodes
XSbn vbp eb bg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbp vbp nb bg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbu bg eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire loads: the cell's nets are local (< 10 um of li/met1, < 1 fF each) against the 35 fF MIMs
* and the gate loads on nc, nb and eb: none entered
.ends mult_bit

.subckt mult inp inn sump sumn s m3 m2 m1 m0 vcas vdd vss
* --- sign inverter: pfet W=1, nfet W=0.5, minimum L (static loads only)
XIsp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIsn sb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- swap switch (reference sect. II, Fig. 3): PMOS W=6 L=0.15 in 2 fingers, ~0.8 kohm at
* Vsg = 1.42 V (tt; 0.85 kohm at ss_hot); with the 250 ohm driver into ~30 fF on gp the input pole
* is ~6 GHz (gp against inp 6.9 GHz at tt). The shared middle strip (drain) is on gp, the side the
* pole is set on; the outer strips are on the driver's side.
* s=0: inp->gp, inn->gn; s=1: crossed. gp drives the units whose drains go to sumn (positive gain).
XSp1 gp s inp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XSp2 gn s inn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XSx1 gp sb inn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XSx2 gn sb inp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* --- replica unit and bleed reference: input CM sensed through 2 x ~38 kohm res_high_po
* (differential signal cancels at gcm; 1.3 uA diff at 100 mV, negligible load on the driver)
XRcp inp gcm vss sky130_fd_pr__res_high_po w=0.35 l=40
XRcn inn gcm vss sky130_fd_pr__res_high_po w=0.35 l=40
* replica: a whole unit (mult_unit: input device, Rdeg and its own bleed, gate vbp) at its input
* CM, on node xrr, under a replica cascode (nfet_01v8_lvt, gate vcas) that carries only what the
* replica's bleed leaves: its standing current, as a stage cascode does. That current flows through
* the diode Md (pfet_01v8_lvt, one finger of W=1.15 L=0.5 on 3 x ~0.5 kohm, about a third of a bleed
* at the same Vsg), which sets vbp for the replica's bleed and every unit's. The loop settles where
* the bleed carries ~3.5 times the diode's current, so share = 3.5/4.5 ~0.78, and a bleed/diode
* mismatch (their Vsd differ by vbp - x: +0.41 V at fs hot, ~0 at sf hot) moves the share a quarter
* as much as a plain mirror of a diode would. The diode finger is 1.15 um, not a bleed's 1.5, to set
* the share's level: at all codes +15 the sf hot corners need ~0.755 (RL's room: (VDD - vcms)/RL
* less the sink's floor, over 60 units) and fs hot keeps 11.2 uA a unit at 0.78. The replica
* cascode is W=0.5 (twice the stage cascodes' density), its drain ~0.08 V below the units' x, which
* leaves it room at sf hot, where vbp - x is least. LVT pfet: the regular pfet needs Vsg ~1.2 V and
* would leave vbp below the units' x. The share over the sweep, hot and locked corners (0.754-0.783,
* operating points, schematic) is in the datasheet.
XRep gcm xrr xr vdd vss mult_unit
XMrc xr vcas xrr vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd xr xr sd vdd sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.5 ad=0.334 as=0.334 pd=2.88 ps=2.88
XRd1 vdd sd1 vss sky130_fd_pr__res_high_po w=1 l=1
XRd2 sd1 sd2 vss sky130_fd_pr__res_high_po w=1 l=1
XRd3 sd2 sd vss sky130_fd_pr__res_high_po w=1 l=1
* vbp (= xr) decoupled to vdd (MIM 10x10 um, ~200 fF): keeps node-X coupling off the bleed gates
XCbp vdd xr sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* --- magnitude bits: code inverter and gate switches of stage k (bit m(k))
Xbit0 m0 cg0 bg0 vcas xr vdd vss mult_bit
Xbit1 m1 cg1 bg1 vcas xr vdd vss mult_bit
Xbit2 m2 cg2 bg2 vcas xr vdd vss mult_bit
Xbit3 m3 cg3 bg3 vcas xr vdd vss mult_bit
* --- stage cascodes: one a stage and side, nfet_01v8_lvt L=0.15, 1 um of W a unit in fingers of
* 1 um (a density that keeps the units' Vgs, so the input devices keep their Vds at ss_hot; half
* of it lost ~8% of the gain there), drains on the shared inner strips.
* LVT: vcas stays below VDD-0.2 V with the source at ~0.8 V. Side a drains to sumn, b to sump.
XCa0 sumn cg0 xa0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCa1 sumn cg1 xa1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XCa2 sumn cg2 xa2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XCa3 sumn cg3 xa3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XCb0 sump cg0 xb0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCb1 sump cg1 xb1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XCb2 sump cg2 xb2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XCb3 sump cg3 xb3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* --- stages: side a (gate gp, on xa<k>), side b (gate gn, on xb<k>)
* stage 0 (weight 1): one unit a side
Xa1  gp xa0 bg0 vdd vss mult_unit
Xb1  gn xb0 bg0 vdd vss mult_unit
* stage 1 (weight 2): two units a side
Xa2  gp xa1 bg1 vdd vss mult_unit
Xa3  gp xa1 bg1 vdd vss mult_unit
Xb2  gn xb1 bg1 vdd vss mult_unit
Xb3  gn xb1 bg1 vdd vss mult_unit
* stage 2 (weight 4): four units a side
Xa4  gp xa2 bg2 vdd vss mult_unit
Xa5  gp xa2 bg2 vdd vss mult_unit
Xa6  gp xa2 bg2 vdd vss mult_unit
Xa7  gp xa2 bg2 vdd vss mult_unit
Xb4  gn xb2 bg2 vdd vss mult_unit
Xb5  gn xb2 bg2 vdd vss mult_unit
Xb6  gn xb2 bg2 vdd vss mult_unit
Xb7  gn xb2 bg2 vdd vss mult_unit
* stage 3 (weight 8): eight units a side
Xa8  gp xa3 bg3 vdd vss mult_unit
Xa9  gp xa3 bg3 vdd vss mult_unit
Xa10 gp xa3 bg3 vdd vss mult_unit
Xa11 gp xa3 bg3 vdd vss mult_unit
Xa12 gp xa3 bg3 vdd vss mult_unit
Xa13 gp xa3 bg3 vdd vss mult_unit
Xa14 gp xa3 bg3 vdd vss mult_unit
Xa15 gp xa3 bg3 vdd vss mult_unit
Xb8  gn xb3 bg3 vdd vss mult_unit
Xb9  gn xb3 bg3 vdd vss mult_unit
Xb10 gn xb3 bg3 vdd vss mult_unit
Xb11 gn xb3 bg3 vdd vss mult_unit
Xb12 gn xb3 bg3 vdd vss mult_unit
Xb13 gn xb3 bg3 vdd vss mult_unit
Xb14 gn xb3 bg3 vdd vss mult_unit
Xb15 gn xb3 bg3 vdd vss mult_unit
* wire loads (estimates, removed once drawn). The row, from the trunk end: cascodes, stage 0, 1,
* 2, 3 (a units above b, ~3.5 um a unit column), then bits, replica, swap switches and MIM.
* gp/gn: ~60 um of met1 along the 15 unit columns. x<side><k>: met2 (w=0.3, ~0.08 fF/um with
* its fringe, 0.1 fF/um with the crossings) from the cascodes to the stage's far unit. A unit
* column is ~5 um with its bleed (1.5 um fingers) and the bleed's source resistor (w=1, ~2 um long
* with its heads): gp/gn ~85 um, x ~7 / 17 / 35 / 74 um for stages 0-3, entered below.
Cw_gp gp vss 11f
Cw_gn gn vss 11f
Cw_xa0 xa0 vss 0.7f
Cw_xa1 xa1 vss 1.7f
Cw_xa2 xa2 vss 3.5f
Cw_xa3 xa3 vss 7.4f
Cw_xb0 xb0 vss 0.7f
Cw_xb1 xb1 vss 1.7f
Cw_xb2 xb2 vss 3.5f
Cw_xb3 xb3 vss 7.4f
.ends mult
