* ladder: threshold DAC for the error slicer. thp - thn = t * Vstep, t = 0..31, symmetric about vcms.
* Driven by the lane's code bits t4..t0 (static CMOS, from registers) and vcms (bias_gen);
* drives the error slicer's threshold pair (thp/thn, ~15 fF each) and nothing else.
* Budget (architecture, sect. 3): 0 ... >= 300 mV diff in 32 monotonic steps; static current
* < 0.5 mA; settles a slicer's kickback within the 1 ns clock period.
* String (res_high_po, VDD to vss, its centre tied to vcms):
*   VDD -RA- u31 -Ru- ... -Ru- u1 -Ru- vcms -Ru- l1 -Ru- ... -Ru- l31 -RB- vss
*   Ru (w=20 l=0.5) ~29 ohm with heads; RA (w=1 l=3.2) ~1.41 kohm, RB (w=1 l=17) ~5.92 kohm, so
*   that the string alone divides to 0.75 VDD at its centre and carries ~0.2 mA at tt:
*   I = VDD / (RA + 62 Ru + RB); one Ru drops ~5.8 mV, so code t gives thp - thn = 2 t Ru I,
*   357 mV at t = 31 at tt, 333 mV at ss_hot, 380 mV at ff_cold (benches/ladder.sp, schematic):
*   ratio-metric to VDD, >= 300 mV with margin for the spread between the wide short units and
*   the long end resistors.
*   Every step is one Ru above and one below: monotonic by construction.
* Tap select: t2..t0 decoded one-hot (sel0..7) picks one tap in each group of 8 (transmission
*   gates TG1), t4..t3 decoded one-hot (gsel0..3) picks the group (TG2): two gates in series,
*   pmos-led (taps at 1.17-1.59 V). Output impedance ~1.5 kohm estimated (TGs + up to 31 Ru), not simulated.
* thp/thn decoupled by 200 fF MIM each, like the summing node the slicer's signal pair sees, so
*   the slicer's kickback moves inputs and thresholds alike; tau ~ 1.5 kohm * 0.25 pF ~ 0.4 ns.
* Junction areas: diffusion 0.29 um beyond the gate, ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt ladder t4 t3 t2 t1 t0 thp thn vcms vdd vss

* string: end resistors (long, body-dominated) and 62 identical units
XRA u31 vdd vss sky130_fd_pr__res_high_po w=1 l=3.2
XRB l31 vss vss sky130_fd_pr__res_high_po w=1 l=17
XRu1 vcms u1 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu2 u1 u2 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu3 u2 u3 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu4 u3 u4 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu5 u4 u5 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu6 u5 u6 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu7 u6 u7 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu8 u7 u8 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu9 u8 u9 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu10 u9 u10 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu11 u10 u11 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu12 u11 u12 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu13 u12 u13 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu14 u13 u14 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu15 u14 u15 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu16 u15 u16 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu17 u16 u17 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu18 u17 u18 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu19 u18 u19 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu20 u19 u20 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu21 u20 u21 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu22 u21 u22 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu23 u22 u23 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu24 u23 u24 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu25 u24 u25 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu26 u25 u26 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu27 u26 u27 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu28 u27 u28 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu29 u28 u29 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu30 u29 u30 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRu31 u30 u31 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl1 vcms l1 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl2 l1 l2 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl3 l2 l3 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl4 l3 l4 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl5 l4 l5 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl6 l5 l6 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl7 l6 l7 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl8 l7 l8 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl9 l8 l9 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl10 l9 l10 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl11 l10 l11 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl12 l11 l12 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl13 l12 l13 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl14 l13 l14 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl15 l14 l15 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl16 l15 l16 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl17 l16 l17 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl18 l17 l18 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl19 l18 l19 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl20 l19 l20 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl21 l20 l21 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl22 l21 l22 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl23 l22 l23 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl24 l23 l24 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl25 l24 l25 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl26 l25 l26 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl27 l26 l27 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl28 l27 l28 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl29 l28 l29 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl30 l29 l30 vss sky130_fd_pr__res_high_po w=20 l=0.5
XRl31 l30 l31 vss sky130_fd_pr__res_high_po w=20 l=0.5
* code inverters: tNb = not tN (minimum size; static code)
XMn_t0b t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_t0b t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn_t1b t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_t1b t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn_t2b t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_t2b t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn_t3b t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_t3b t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn_t4b t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_t4b t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 3-to-8 decoder: NAND3 (selbS) and inverter (selS); minimum size, static
XMd0_n2 selb0 t2b d0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd0_n1 d0a t1b d0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd0_n0 d0b t0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd0_p0 selb0 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd0_p1 selb0 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd0_p2 selb0 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd0_in sel0 selb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd0_ip sel0 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd1_n2 selb1 t2b d1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd1_n1 d1a t1b d1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd1_n0 d1b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd1_p0 selb1 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1_p1 selb1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1_p2 selb1 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1_in sel1 selb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1_ip sel1 selb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd2_n2 selb2 t2b d2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd2_n1 d2a t1 d2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd2_n0 d2b t0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd2_p0 selb2 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2_p1 selb2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2_p2 selb2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2_in sel2 selb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2_ip sel2 selb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd3_n2 selb3 t2b d3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd3_n1 d3a t1 d3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd3_n0 d3b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd3_p0 selb3 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd3_p1 selb3 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd3_p2 selb3 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd3_in sel3 selb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd3_ip sel3 selb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd4_n2 selb4 t2 d4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd4_n1 d4a t1b d4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd4_n0 d4b t0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd4_p0 selb4 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4_p1 selb4 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4_p2 selb4 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4_in sel4 selb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4_ip sel4 selb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd5_n2 selb5 t2 d5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd5_n1 d5a t1b d5b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd5_n0 d5b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd5_p0 selb5 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd5_p1 selb5 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd5_p2 selb5 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd5_in sel5 selb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd5_ip sel5 selb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd6_n2 selb6 t2 d6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd6_n1 d6a t1 d6b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd6_n0 d6b t0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd6_p0 selb6 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd6_p1 selb6 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd6_p2 selb6 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd6_in sel6 selb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd6_ip sel6 selb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd7_n2 selb7 t2 d7a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd7_n1 d7a t1 d7b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd7_n0 d7b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd7_p0 selb7 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd7_p1 selb7 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd7_p2 selb7 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd7_in sel7 selb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd7_ip sel7 selb7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2-to-4 decoder: NAND2 (gselbG) and inverter (gselG)
XMg0_n1 gselb0 t4b g0a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg0_n0 g0a t3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg0_p0 gselb0 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg0_p1 gselb0 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg0_in gsel0 gselb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg0_ip gsel0 gselb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg1_n1 gselb1 t4b g1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg1_n0 g1a t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg1_p0 gselb1 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1_p1 gselb1 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1_in gsel1 gselb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1_ip gsel1 gselb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg2_n1 gselb2 t4 g2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg2_n0 g2a t3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg2_p0 gselb2 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2_p1 gselb2 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2_in gsel2 gselb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2_ip gsel2 gselb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg3_n1 gselb3 t4 g3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg3_n0 g3a t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg3_p0 gselb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3_p1 gselb3 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3_in gsel3 gselb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3_ip gsel3 gselb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TG1: tap (8g+s) to group node when selS; pmos W=4 (taps >= 1.17 V, the pmos conducts), nmos W=2
XT1p0_p gp0 selb0 vcms vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p0_n gp0 sel0 vcms vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p1_p gp0 selb1 u1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p1_n gp0 sel1 u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p2_p gp0 selb2 u2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p2_n gp0 sel2 u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p3_p gp0 selb3 u3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p3_n gp0 sel3 u3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p4_p gp0 selb4 u4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p4_n gp0 sel4 u4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p5_p gp0 selb5 u5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p5_n gp0 sel5 u5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p6_p gp0 selb6 u6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p6_n gp0 sel6 u6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p7_p gp0 selb7 u7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p7_n gp0 sel7 u7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p8_p gp1 selb0 u8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p8_n gp1 sel0 u8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p9_p gp1 selb1 u9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p9_n gp1 sel1 u9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p10_p gp1 selb2 u10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p10_n gp1 sel2 u10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p11_p gp1 selb3 u11 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p11_n gp1 sel3 u11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p12_p gp1 selb4 u12 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p12_n gp1 sel4 u12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p13_p gp1 selb5 u13 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p13_n gp1 sel5 u13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p14_p gp1 selb6 u14 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p14_n gp1 sel6 u14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p15_p gp1 selb7 u15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p15_n gp1 sel7 u15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p16_p gp2 selb0 u16 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p16_n gp2 sel0 u16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p17_p gp2 selb1 u17 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p17_n gp2 sel1 u17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p18_p gp2 selb2 u18 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p18_n gp2 sel2 u18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p19_p gp2 selb3 u19 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p19_n gp2 sel3 u19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p20_p gp2 selb4 u20 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p20_n gp2 sel4 u20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p21_p gp2 selb5 u21 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p21_n gp2 sel5 u21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p22_p gp2 selb6 u22 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p22_n gp2 sel6 u22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p23_p gp2 selb7 u23 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p23_n gp2 sel7 u23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p24_p gp3 selb0 u24 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p24_n gp3 sel0 u24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p25_p gp3 selb1 u25 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p25_n gp3 sel1 u25 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p26_p gp3 selb2 u26 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p26_n gp3 sel2 u26 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p27_p gp3 selb3 u27 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p27_n gp3 sel3 u27 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p28_p gp3 selb4 u28 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p28_n gp3 sel4 u28 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p29_p gp3 selb5 u29 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p29_n gp3 sel5 u29 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p30_p gp3 selb6 u30 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p30_n gp3 sel6 u30 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p31_p gp3 selb7 u31 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1p31_n gp3 sel7 u31 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n0_p gn0 selb0 vcms vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n0_n gn0 sel0 vcms vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n1_p gn0 selb1 l1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n1_n gn0 sel1 l1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n2_p gn0 selb2 l2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n2_n gn0 sel2 l2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n3_p gn0 selb3 l3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n3_n gn0 sel3 l3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n4_p gn0 selb4 l4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n4_n gn0 sel4 l4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n5_p gn0 selb5 l5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n5_n gn0 sel5 l5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n6_p gn0 selb6 l6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n6_n gn0 sel6 l6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n7_p gn0 selb7 l7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n7_n gn0 sel7 l7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n8_p gn1 selb0 l8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n8_n gn1 sel0 l8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n9_p gn1 selb1 l9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n9_n gn1 sel1 l9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n10_p gn1 selb2 l10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n10_n gn1 sel2 l10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n11_p gn1 selb3 l11 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n11_n gn1 sel3 l11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n12_p gn1 selb4 l12 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n12_n gn1 sel4 l12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n13_p gn1 selb5 l13 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n13_n gn1 sel5 l13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n14_p gn1 selb6 l14 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n14_n gn1 sel6 l14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n15_p gn1 selb7 l15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n15_n gn1 sel7 l15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n16_p gn2 selb0 l16 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n16_n gn2 sel0 l16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n17_p gn2 selb1 l17 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n17_n gn2 sel1 l17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n18_p gn2 selb2 l18 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n18_n gn2 sel2 l18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n19_p gn2 selb3 l19 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n19_n gn2 sel3 l19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n20_p gn2 selb4 l20 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n20_n gn2 sel4 l20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n21_p gn2 selb5 l21 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n21_n gn2 sel5 l21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n22_p gn2 selb6 l22 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n22_n gn2 sel6 l22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n23_p gn2 selb7 l23 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n23_n gn2 sel7 l23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n24_p gn3 selb0 l24 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n24_n gn3 sel0 l24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n25_p gn3 selb1 l25 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n25_n gn3 sel1 l25 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n26_p gn3 selb2 l26 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n26_n gn3 sel2 l26 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n27_p gn3 selb3 l27 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n27_n gn3 sel3 l27 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n28_p gn3 selb4 l28 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n28_n gn3 sel4 l28 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n29_p gn3 selb5 l29 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n29_n gn3 sel5 l29 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n30_p gn3 selb6 l30 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n30_n gn3 sel6 l30 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n31_p gn3 selb7 l31 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1n31_n gn3 sel7 l31 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TG2: group node to the output when gselG; pmos W=8, nmos W=4 (it carries the kick charge)
XT2p0_p thp gselb0 gp0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2p0_n thp gsel0 gp0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2p1_p thp gselb1 gp1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2p1_n thp gsel1 gp1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2p2_p thp gselb2 gp2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2p2_n thp gsel2 gp2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2p3_p thp gselb3 gp3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2p3_n thp gsel3 gp3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2n0_p thn gselb0 gn0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2n0_n thn gsel0 gn0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2n1_p thn gselb1 gn1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2n1_n thn gsel1 gn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2n2_p thn gselb2 gn2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2n2_n thn gsel2 gn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2n3_p thn gselb3 gn3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2n3_n thn gsel3 gn3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output decoupling, 200 fF each (see header); centre decoupling 0.5 pF holds the string's middle
XCp thp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCn thn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc vcms vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* wire loads (estimates, removed once drawn; met1/met2 ~0.15 fF/um): group nodes ~40 um of met1
* each; thp/thn ~100 um of met2 to the error slicer
Cw_gp0 gp0 vss 6f
Cw_gp1 gp1 vss 6f
Cw_gp2 gp2 vss 6f
Cw_gp3 gp3 vss 6f
Cw_gn0 gn0 vss 6f
Cw_gn1 gn1 vss 6f
Cw_gn2 gn2 vss 6f
Cw_gn3 gn3 vss 6f
Cw_thp thp vss 15f
Cw_thn thn vss 15f
.ends ladder
