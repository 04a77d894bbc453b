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
* Code pins s, m3..m0: static CMOS 0/VDD. vcas: from bias_gen, 0.90 VDD (1.62 V at tt): keeps the input device saturated at
* ss_hot with a 1.50 V input CM (0.85 VDD left it at Vds = Vdsat) and the cascode >0.3 V
* above Vdsat at the negative swing peak.
.subckt mult inp inn sump sumn s m3 m2 m1 m0 vcas vdd vss
* --- code inverters: pfet W=1, nfet W=0.5, minimum L (static loads only)
XIsp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIsn sb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0p mb0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0n mb0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1p mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n mb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2p mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n mb2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3p mb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3n mb3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
* vbp decoupled to vdd (MIM 10x10 um, ~200 fF): keeps node-X coupling off the bleed gates
XCbp vdd xr sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* --- stage 0 gate switches (W=0.42, static): cascode gate cg0 = vcas if m0 else vss;
* bleed gate bg0 = vbp if m0 else vdd (transmission gate, vbp ~1.1 V)
XSc0p vcas mb0 cg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSc0n cg0 mb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb0n xr m0 bg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb0p xr mb0 bg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb0u bg0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- stage 1 gate switches (W=0.42, static): cascode gate cg1 = vcas if m1 else vss;
* bleed gate bg1 = vbp if m1 else vdd (transmission gate, vbp ~1.1 V)
XSc1p vcas mb1 cg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSc1n cg1 mb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb1n xr m1 bg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb1p xr mb1 bg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb1u bg1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- stage 2 gate switches (W=0.42, static): cascode gate cg2 = vcas if m2 else vss;
* bleed gate bg2 = vbp if m2 else vdd (transmission gate, vbp ~1.1 V)
XSc2p vcas mb2 cg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSc2n cg2 mb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb2n xr m2 bg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb2p xr mb2 bg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb2u bg2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- stage 3 gate switches (W=0.42, static): cascode gate cg3 = vcas if m3 else vss;
* bleed gate bg3 = vbp if m3 else vdd (transmission gate, vbp ~1.1 V)
XSc3p vcas mb3 cg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSc3n cg3 mb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb3n xr m3 bg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb3p xr mb3 bg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSb3u bg3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- units: one a line-group so each draws its own mismatch; stage k = units with bit m(k)
* per side: input nfet W=1 L=0.3; Rdeg res_high_po w=0.5 l=6; cascode nfet_01v8_lvt W=1 L=0.15
* (LVT: vcas stays below VDD-0.2 V with the source at ~0.8 V; W=1 keeps the summing-node
* drain at ~1 fF a unit); bleed pfet_01v8_lvt 3 fingers W=1 L=0.35.
* unit 1 (stage 0)
XMa1 xa1 gp ra1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa1 ra1 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa1 sumn cg0 xa1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa1 xa1 bg0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1 xb1 gn rb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb1 rb1 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb1 sump cg0 xb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb1 xb1 bg0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 2 (stage 1)
XMa2 xa2 gp ra2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa2 ra2 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa2 sumn cg1 xa2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa2 xa2 bg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 xb2 gn rb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb2 rb2 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb2 sump cg1 xb2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb2 xb2 bg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 3 (stage 1)
XMa3 xa3 gp ra3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa3 ra3 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa3 sumn cg1 xa3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa3 xa3 bg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3 xb3 gn rb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb3 rb3 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb3 sump cg1 xb3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb3 xb3 bg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 4 (stage 2)
XMa4 xa4 gp ra4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa4 ra4 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa4 sumn cg2 xa4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa4 xa4 bg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 xb4 gn rb4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb4 rb4 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb4 sump cg2 xb4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb4 xb4 bg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 5 (stage 2)
XMa5 xa5 gp ra5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa5 ra5 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa5 sumn cg2 xa5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa5 xa5 bg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb5 xb5 gn rb5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb5 rb5 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb5 sump cg2 xb5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb5 xb5 bg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 6 (stage 2)
XMa6 xa6 gp ra6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa6 ra6 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa6 sumn cg2 xa6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa6 xa6 bg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb6 xb6 gn rb6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb6 rb6 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb6 sump cg2 xb6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb6 xb6 bg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 7 (stage 2)
XMa7 xa7 gp ra7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa7 ra7 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa7 sumn cg2 xa7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa7 xa7 bg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb7 xb7 gn rb7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb7 rb7 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb7 sump cg2 xb7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb7 xb7 bg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 8 (stage 3)
XMa8 xa8 gp ra8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa8 ra8 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa8 sumn cg3 xa8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa8 xa8 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb8 xb8 gn rb8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb8 rb8 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb8 sump cg3 xb8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb8 xb8 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 9 (stage 3)
XMa9 xa9 gp ra9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa9 ra9 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa9 sumn cg3 xa9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa9 xa9 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb9 xb9 gn rb9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb9 rb9 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb9 sump cg3 xb9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb9 xb9 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 10 (stage 3)
XMa10 xa10 gp ra10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa10 ra10 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa10 sumn cg3 xa10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa10 xa10 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb10 xb10 gn rb10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb10 rb10 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb10 sump cg3 xb10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb10 xb10 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 11 (stage 3)
XMa11 xa11 gp ra11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa11 ra11 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa11 sumn cg3 xa11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa11 xa11 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb11 xb11 gn rb11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb11 rb11 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb11 sump cg3 xb11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb11 xb11 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 12 (stage 3)
XMa12 xa12 gp ra12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa12 ra12 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa12 sumn cg3 xa12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa12 xa12 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb12 xb12 gn rb12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb12 rb12 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb12 sump cg3 xb12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb12 xb12 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 13 (stage 3)
XMa13 xa13 gp ra13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa13 ra13 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa13 sumn cg3 xa13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa13 xa13 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb13 xb13 gn rb13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb13 rb13 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb13 sump cg3 xb13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb13 xb13 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 14 (stage 3)
XMa14 xa14 gp ra14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa14 ra14 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa14 sumn cg3 xa14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa14 xa14 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb14 xb14 gn rb14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb14 rb14 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb14 sump cg3 xb14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb14 xb14 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 15 (stage 3)
XMa15 xa15 gp ra15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRa15 ra15 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCa15 sumn cg3 xa15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBa15 xa15 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb15 xb15 gn rb15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb15 rb15 vss vss sky130_fd_pr__res_high_po w=0.5 l=6
XCb15 sump cg3 xb15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBb15 xb15 bg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads (estimates, removed once drawn): gp/gn run ~60 um of met1 along the 15 units
Cw_gp gp vss 8f
Cw_gn gn vss 8f
.ends mult
