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
* The repeated parts are unit subcircuits below (inverter, 3-to-8 and 2-to-4 decoder rows, the two
*   transmission gates), instanced by hand in the ladder, one line each.
* Junction areas: diffusion 0.29 um beyond the gate, ad=as=0.29*W, pd=ps=2*(W+0.29).

* ---- units
* inverter for a code bit: minimum size (the code is static)
.subckt ladder_inv a ab vdd vss
XMn ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ladder_inv

* one row of the 3-to-8 decoder: NAND3 (selb, low when a2 = a1 = a0 = 1) and its inverter (sel);
* the series nmos at twice minimum width so the stack pulls down like one minimum device; static
.subckt ladder_dec3 a2 a1 a0 selb sel vdd vss
XMn2 selb a2 na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 na a1 nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn0 nb a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp0 selb a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 selb a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 selb a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin sel selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ladder_dec3

* one row of the 2-to-4 decoder: NAND2 (selb) and its inverter (sel); sizes as in ladder_dec3
.subckt ladder_dec2 a1 a0 selb sel vdd vss
XMn1 selb a1 na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn0 na a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp0 selb a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 selb a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin sel selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ladder_dec2

* TG1: a string tap onto its group node; pmos W=4 (taps >= 1.17 V, the pmos conducts), nmos W=2
.subckt ladder_tg1 grp en enb tap vdd vss
XMp grp enb tap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn grp en tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ladder_tg1

* TG2: a group node onto the output; pmos W=8, nmos W=4 (it carries the kick charge)
.subckt ladder_tg2 out en enb grp vdd vss
XMp out enb grp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn out en grp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ladder_tg2

.subckt ladder t4 t3 t2 t1 t0 thp thn vcms vdd vss

* ---- string: end resistors (long, body-dominated) and 62 identical units Ru (w=20 l=0.5)
XRA u31 vdd vss sky130_fd_pr__res_high_po w=1 l=3.2
XRB l31 vss vss sky130_fd_pr__res_high_po w=1 l=17
* upper half: vcms up to u31 (thp side)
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
* lower half: vcms down to l31 (thn side)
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

* ---- code inverters: t<b>b = not t<b>
XI0 t0 t0b vdd vss ladder_inv
XI1 t1 t1b vdd vss ladder_inv
XI2 t2 t2b vdd vss ladder_inv
XI3 t3 t3b vdd vss ladder_inv
XI4 t4 t4b vdd vss ladder_inv

* ---- 3-to-8 decoder on t2..t0 (sel<s>, selb<s>) and 2-to-4 decoder on t4..t3 (gsel<g>, gselb<g>)
XD0 t2b t1b t0b selb0 sel0 vdd vss ladder_dec3
XD1 t2b t1b t0 selb1 sel1 vdd vss ladder_dec3
XD2 t2b t1 t0b selb2 sel2 vdd vss ladder_dec3
XD3 t2b t1 t0 selb3 sel3 vdd vss ladder_dec3
XD4 t2 t1b t0b selb4 sel4 vdd vss ladder_dec3
XD5 t2 t1b t0 selb5 sel5 vdd vss ladder_dec3
XD6 t2 t1 t0b selb6 sel6 vdd vss ladder_dec3
XD7 t2 t1 t0 selb7 sel7 vdd vss ladder_dec3
XG0 t4b t3b gselb0 gsel0 vdd vss ladder_dec2
XG1 t4b t3 gselb1 gsel1 vdd vss ladder_dec2
XG2 t4 t3b gselb2 gsel2 vdd vss ladder_dec2
XG3 t4 t3 gselb3 gsel3 vdd vss ladder_dec2

* ---- TG1: 32 taps a side onto four group nodes
* thp side: tap k = 8g + s of the upper string onto group node gp<g> when sel<s>
XT1p0 gp0 sel0 selb0 vcms vdd vss ladder_tg1
XT1p1 gp0 sel1 selb1 u1 vdd vss ladder_tg1
XT1p2 gp0 sel2 selb2 u2 vdd vss ladder_tg1
XT1p3 gp0 sel3 selb3 u3 vdd vss ladder_tg1
XT1p4 gp0 sel4 selb4 u4 vdd vss ladder_tg1
XT1p5 gp0 sel5 selb5 u5 vdd vss ladder_tg1
XT1p6 gp0 sel6 selb6 u6 vdd vss ladder_tg1
XT1p7 gp0 sel7 selb7 u7 vdd vss ladder_tg1
XT1p8 gp1 sel0 selb0 u8 vdd vss ladder_tg1
XT1p9 gp1 sel1 selb1 u9 vdd vss ladder_tg1
XT1p10 gp1 sel2 selb2 u10 vdd vss ladder_tg1
XT1p11 gp1 sel3 selb3 u11 vdd vss ladder_tg1
XT1p12 gp1 sel4 selb4 u12 vdd vss ladder_tg1
XT1p13 gp1 sel5 selb5 u13 vdd vss ladder_tg1
XT1p14 gp1 sel6 selb6 u14 vdd vss ladder_tg1
XT1p15 gp1 sel7 selb7 u15 vdd vss ladder_tg1
XT1p16 gp2 sel0 selb0 u16 vdd vss ladder_tg1
XT1p17 gp2 sel1 selb1 u17 vdd vss ladder_tg1
XT1p18 gp2 sel2 selb2 u18 vdd vss ladder_tg1
XT1p19 gp2 sel3 selb3 u19 vdd vss ladder_tg1
XT1p20 gp2 sel4 selb4 u20 vdd vss ladder_tg1
XT1p21 gp2 sel5 selb5 u21 vdd vss ladder_tg1
XT1p22 gp2 sel6 selb6 u22 vdd vss ladder_tg1
XT1p23 gp2 sel7 selb7 u23 vdd vss ladder_tg1
XT1p24 gp3 sel0 selb0 u24 vdd vss ladder_tg1
XT1p25 gp3 sel1 selb1 u25 vdd vss ladder_tg1
XT1p26 gp3 sel2 selb2 u26 vdd vss ladder_tg1
XT1p27 gp3 sel3 selb3 u27 vdd vss ladder_tg1
XT1p28 gp3 sel4 selb4 u28 vdd vss ladder_tg1
XT1p29 gp3 sel5 selb5 u29 vdd vss ladder_tg1
XT1p30 gp3 sel6 selb6 u30 vdd vss ladder_tg1
XT1p31 gp3 sel7 selb7 u31 vdd vss ladder_tg1
* thn side: tap k = 8g + s of the lower string onto group node gn<g> when sel<s>
XT1n0 gn0 sel0 selb0 vcms vdd vss ladder_tg1
XT1n1 gn0 sel1 selb1 l1 vdd vss ladder_tg1
XT1n2 gn0 sel2 selb2 l2 vdd vss ladder_tg1
XT1n3 gn0 sel3 selb3 l3 vdd vss ladder_tg1
XT1n4 gn0 sel4 selb4 l4 vdd vss ladder_tg1
XT1n5 gn0 sel5 selb5 l5 vdd vss ladder_tg1
XT1n6 gn0 sel6 selb6 l6 vdd vss ladder_tg1
XT1n7 gn0 sel7 selb7 l7 vdd vss ladder_tg1
XT1n8 gn1 sel0 selb0 l8 vdd vss ladder_tg1
XT1n9 gn1 sel1 selb1 l9 vdd vss ladder_tg1
XT1n10 gn1 sel2 selb2 l10 vdd vss ladder_tg1
XT1n11 gn1 sel3 selb3 l11 vdd vss ladder_tg1
XT1n12 gn1 sel4 selb4 l12 vdd vss ladder_tg1
XT1n13 gn1 sel5 selb5 l13 vdd vss ladder_tg1
XT1n14 gn1 sel6 selb6 l14 vdd vss ladder_tg1
XT1n15 gn1 sel7 selb7 l15 vdd vss ladder_tg1
XT1n16 gn2 sel0 selb0 l16 vdd vss ladder_tg1
XT1n17 gn2 sel1 selb1 l17 vdd vss ladder_tg1
XT1n18 gn2 sel2 selb2 l18 vdd vss ladder_tg1
XT1n19 gn2 sel3 selb3 l19 vdd vss ladder_tg1
XT1n20 gn2 sel4 selb4 l20 vdd vss ladder_tg1
XT1n21 gn2 sel5 selb5 l21 vdd vss ladder_tg1
XT1n22 gn2 sel6 selb6 l22 vdd vss ladder_tg1
XT1n23 gn2 sel7 selb7 l23 vdd vss ladder_tg1
XT1n24 gn3 sel0 selb0 l24 vdd vss ladder_tg1
XT1n25 gn3 sel1 selb1 l25 vdd vss ladder_tg1
XT1n26 gn3 sel2 selb2 l26 vdd vss ladder_tg1
XT1n27 gn3 sel3 selb3 l27 vdd vss ladder_tg1
XT1n28 gn3 sel4 selb4 l28 vdd vss ladder_tg1
XT1n29 gn3 sel5 selb5 l29 vdd vss ladder_tg1
XT1n30 gn3 sel6 selb6 l30 vdd vss ladder_tg1
XT1n31 gn3 sel7 selb7 l31 vdd vss ladder_tg1

* ---- TG2: the selected group node onto thp and thn
XT2p0 thp gsel0 gselb0 gp0 vdd vss ladder_tg2
XT2p1 thp gsel1 gselb1 gp1 vdd vss ladder_tg2
XT2p2 thp gsel2 gselb2 gp2 vdd vss ladder_tg2
XT2p3 thp gsel3 gselb3 gp3 vdd vss ladder_tg2
XT2n0 thn gsel0 gselb0 gn0 vdd vss ladder_tg2
XT2n1 thn gsel1 gselb1 gn1 vdd vss ladder_tg2
XT2n2 thn gsel2 gselb2 gn2 vdd vss ladder_tg2
XT2n3 thn gsel3 gselb3 gn3 vdd vss ladder_tg2

* ---- output decoupling, 200 fF each (see header); centre decoupling 0.5 pF holds the string's middle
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
