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
* each unit carries a PMOS bleed at its cascode source that supplies 3/4 of the input device's
* current, mirrored from an in-cell replica unit biased at the input CM. Without it four taps at
* code 15 would sink ~3.7 mA per side into the summing node, which a load held at
* vcms = 0.75 VDD (0.45 V below VDD) can only supply through a PMOS of >100 um (its drain
* would load the node by ~100 fF). With the bleed a unit puts ~1/4 of its current (~12 uA) into
* the summing node while its full gm stays in the signal path (the bleed's rout is >200 kohm).
* Unit: input nfet_01v8 W=1 L=0.3 at ~60 uA (tt, CM 1.42 V), Rdeg res_high_po w=0.5 l=6
* (~4.7 kohm with head) -> Vs ~0.29 V, gm ~0.25 mS, gm*Rdeg ~1.2, Gm_eff = gm/(1+gm*Rdeg)
* ~0.115 mS per side (eq. 1 of the reference); the gain tracks RL/Rdeg across corners since
* both are res_high_po. L=0.3 (not 0.15) for Vt matching of the binary stages.
* Swap switches are PMOS: an NMOS pass device cannot conduct at a 1.42 V CM from a 1.8 V gate.
* A magnitude bit switches its stage's cascode gates between vcas and vss and its bleed gates
* between vbp and vdd, so an off stage draws no current and the summing node sees the same
* cascode drains for every code.
* Code pins s, m3..m0: static CMOS 0/VDD. vcas: from bias_gen, 0.90 VDD (1.62 V at tt): keeps
* the input device saturated at ss_hot with a 1.50 V input CM (0.85 VDD left it at Vds = Vdsat)
* and the cascode >0.3 V above Vdsat at the negative swing peak.
*
* Structure: one unit subcircuit (mult_unit), instanced by hand, 2^k units a side in stage k, each
* instance on its own line so that each draws its own mismatch; one bit subcircuit (mult_bit) a
* magnitude bit. A multiplier with another unit count (a FEXT tap with larger reach) is this file
* with more unit lines in its stages, or a larger unit.

* --- unit: one degenerated cascode unit of one side (reference sect. III, Fig. 4)
* g: input (gp or gn, after the swap switch); sum: the summing-node side it drives; cg: the stage's
* cascode gate (vcas on, vss off); bg: the stage's bleed gate (vbp on, vdd off)
.subckt mult_unit g sum cg bg vdd vss
* input device: nfet_01v8 W=1 L=0.3, ~60 uA at tt; L=0.3 (not 0.15) for Vt matching of the stages
XM x g r vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Rdeg: res_high_po w=0.5 l=6, ~4.7 kohm with heads: gm*Rdeg ~1.2 (eq. 1 of the reference)
XR r vss vss sky130_fd_pr__res_high_po w=0.5 l=6
* cascode: nfet_01v8_lvt W=1 L=0.15 (LVT: vcas stays below VDD-0.2 V with the source at ~0.8 V;
* W=1 keeps the summing-node drain at ~1 fF a unit)
XC sum cg x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleed: pfet_01v8_lvt 3 fingers of W=1 L=0.35, 3/4 of the unit's current from the replica's
* 4-finger diode (see mult); its rout >200 kohm keeps the unit's gm in the signal path
XB x bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mult_unit

* --- bit: one magnitude bit's code inverter and its stage's gate switches (all static)
* m: the code bit (0/VDD); cg = vcas if m else vss; bg = vbp if m else vdd
.subckt mult_bit m cg bg vcas vbp vdd vss
* code inverter: pfet W=1, nfet W=0.5, minimum L (static loads only)
XIp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode gate: pass pfet to vcas, pull-down nfet to vss (W=0.42, static)
XScp vcas mb cg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XScn cg mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bleed gate: transmission gate from vbp (~1.1 V), pull-up pfet to vdd (W=0.42, static)
XSbn vbp m bg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSbp vbp mb bg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSbu bg m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mult_bit

.subckt mult inp inn sump sumn s m3 m2 m1 m0 vcas vdd vss
* --- sign inverter: pfet W=1, nfet W=0.5, minimum L (static loads only)
XIsp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIsn sb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- swap switch (reference sect. II, Fig. 3): PMOS W=4 L=0.15, ~0.5 kohm at Vsg=1.42 V, into
* ~35 fF of unit gates: pole > 8 GHz; wider would load rx_in for no gain.
* s=0: inp->gp, inn->gn; s=1: crossed. gp drives the units whose drains go to sumn (positive gain).
XSp1 inp s gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=2
XSp2 inn s gn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=2
XSx1 inn sb gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=2
XSx2 inp sb gn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=2
* --- replica unit and bleed reference: input CM sensed through 2 x ~38 kohm res_high_po
* (differential signal cancels at gcm; 1.3 uA diff at 100 mV, negligible load on the driver)
XRcp inp gcm vss sky130_fd_pr__res_high_po w=0.35 l=40
XRcn inn gcm vss sky130_fd_pr__res_high_po w=0.35 l=40
* replica: the same unit input device and Rdeg; its current flows through a 4-finger
* pfet_01v8_lvt diode (W=1 L=0.35 a finger, Vsg ~0.7 V at 15 uA a finger); each unit side
* mirrors 3 fingers (bleed = 3/4 of the unit current). LVT pfet: the regular pfet needs Vsg
* ~1.2 V and would push the replica's input device out of saturation.
XMr xr gcm sr vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRr sr vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XMrd xr xr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* vbp (= xr) decoupled to vdd (MIM 10x10 um, ~200 fF): keeps node-X coupling off the bleed gates
XCbp vdd xr sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* --- magnitude bits: code inverter and gate switches of stage k (bit m(k))
Xbit0 m0 cg0 bg0 vcas xr vdd vss mult_bit
Xbit1 m1 cg1 bg1 vcas xr vdd vss mult_bit
Xbit2 m2 cg2 bg2 vcas xr vdd vss mult_bit
Xbit3 m3 cg3 bg3 vcas xr vdd vss mult_bit
* --- stages: side a (gate gp, drain to sumn), side b (gate gn, drain to sump)
* stage 0 (weight 1): one unit a side
Xa1  gp sumn cg0 bg0 vdd vss mult_unit
Xb1  gn sump cg0 bg0 vdd vss mult_unit
* stage 1 (weight 2): two units a side
Xa2  gp sumn cg1 bg1 vdd vss mult_unit
Xa3  gp sumn cg1 bg1 vdd vss mult_unit
Xb2  gn sump cg1 bg1 vdd vss mult_unit
Xb3  gn sump cg1 bg1 vdd vss mult_unit
* stage 2 (weight 4): four units a side
Xa4  gp sumn cg2 bg2 vdd vss mult_unit
Xa5  gp sumn cg2 bg2 vdd vss mult_unit
Xa6  gp sumn cg2 bg2 vdd vss mult_unit
Xa7  gp sumn cg2 bg2 vdd vss mult_unit
Xb4  gn sump cg2 bg2 vdd vss mult_unit
Xb5  gn sump cg2 bg2 vdd vss mult_unit
Xb6  gn sump cg2 bg2 vdd vss mult_unit
Xb7  gn sump cg2 bg2 vdd vss mult_unit
* stage 3 (weight 8): eight units a side
Xa8  gp sumn cg3 bg3 vdd vss mult_unit
Xa9  gp sumn cg3 bg3 vdd vss mult_unit
Xa10 gp sumn cg3 bg3 vdd vss mult_unit
Xa11 gp sumn cg3 bg3 vdd vss mult_unit
Xa12 gp sumn cg3 bg3 vdd vss mult_unit
Xa13 gp sumn cg3 bg3 vdd vss mult_unit
Xa14 gp sumn cg3 bg3 vdd vss mult_unit
Xa15 gp sumn cg3 bg3 vdd vss mult_unit
Xb8  gn sump cg3 bg3 vdd vss mult_unit
Xb9  gn sump cg3 bg3 vdd vss mult_unit
Xb10 gn sump cg3 bg3 vdd vss mult_unit
Xb11 gn sump cg3 bg3 vdd vss mult_unit
Xb12 gn sump cg3 bg3 vdd vss mult_unit
Xb13 gn sump cg3 bg3 vdd vss mult_unit
Xb14 gn sump cg3 bg3 vdd vss mult_unit
Xb15 gn sump cg3 bg3 vdd vss mult_unit
* wire loads (estimates, removed once drawn): gp/gn run ~60 um of met1 along the 15 units
Cw_gp gp vss 8f
Cw_gn gn vss 8f
.ends mult
