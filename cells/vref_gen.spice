* vref_gen: reference for the pseudo-differential rx_in stages, at the pad's loaded mid-level, with a
* 4-bit trim vr (DR15). Supplied by the lane supply; drives the ref gates of rx_in (victim lane; a
* second copy, at vr = 8, serves the neighbours' stages). Trim code vr3..vr0 static CMOS from the
* registers (the logic's offset loop, DR15/DR20).
* Budget (architecture sect. 2-3, DR2, DR15): at vr = 8 within +/-25 mV of the received mid-level at
* every corner; vr = 0..15 moves vref by about +/-90 mV in steps <= 12 mV, monotonic; settles in
* < 1 us from power-up; low impedance against kickback.
* Derivation of the mid-level: the pad is terminated by Rt to VDD and driven by an SST leg of Rd
*   through the line's DC resistance Rdc. '1' = VDD (no current); '0' = VDD*(Rd+Rdc)/(Rd+Rdc+Rt).
*   mid = ('1'+'0')/2 = VDD*(1 - Rt/(2*(Rd+Rdc+Rt))).
*   With Rd = Rt = 50 ohm (the driver's poly tracks rx_term, DR10) and Rdc = 20 ohm (the channel's
*   stated DC resistance, 15-25 ohm; 20 assumed here) -> mid = VDD*(1 - 50/240) = VDD*19/24
*   = 0.7917*VDD = 1.425 V at tt (1.354 V ss_hot, 1.496 V ff_cold).
*   An Rdc of 15 or 25 ohm moves the true mid-level by -/+ 8 mV at 1.8 V: inside the +/-25 mV budget.
* Divider: one string of 160 identical res_high_po units (w=1.41 l=1, ~0.53 kohm with its heads,
*   ~85 kohm in all, ~21 uA at tt). Identical units make every ratio exact at every resistor corner
*   and temperature, and the taps track VDD as the pad levels do.
*   Tap of code vr: unit 119 + vr from the bottom, so vref = VDD*(119 + vr)/160:
*     vr = 8 -> 127/160 = 0.7938*VDD (19/24 = 0.7917 to within 3.8 mV at 1.8 V);
*     step = VDD/160 = 11.25 mV at 1.8 V, 11.8 mV at 1.89 V (<= 12 at ff_cold), 10.7 mV at 1.71 V;
*     vr = 0 .. 15: -8 .. +7 steps about vr = 8 (-90 .. +79 mV at tt; -86 .. +75 at ss_hot).
*   Sixteen codes in steps of at most 12 mV span at most 180 mV, and vr = 8 leaves 8 steps below and
*   7 above: +/-90 mV in <= 12 mV steps is not reachable in full on the upper side (+84 mV at most),
*   and with a ratio-metric step that holds 12 mV at 1.89 V the lower side reaches 90 mV only at
*   1.8 V and above. Needed (DR15): -71 / +61 mV of mixed-lot shift, covered at every corner.
*   Monotonic by construction: each code moves the tap one unit up the string.
* Tap select: vr1..vr0 decoded (selb0..3, active low) pick one tap of each group of four onto a
*   group node m0..m3, vr3..vr2 decoded (gselb0..3) pick the group onto vref: two PMOS switches in
*   series. PMOS only: the taps sit at 1.27-1.51 V, where a pmos with its gate at 0 has >= 1.27 V
*   of drive and an nmos with its gate at VDD < 0.6 V. W=2 (~4 kohm each); no DC flows through them
*   (vref loads gates only), so they add no error, only to the settling resistance.
*   Thevenin at vref ~ 85k*0.79*0.21 + 2*4k ~ 22 kohm.
* Decoupling: MIM split 3.8 pF to VDD and 1.0 pF to VSS (C_top/C_bot = 19/5), so the capacitive
*   divider gives ~19/24*VDD: vref follows supply steps and the power-up ramp at once, and the
*   string corrects the residual (the trim's offset from it) with tau ~ 22k * 4.8 pF ~ 0.1 us.
*   Kickback sees 4.8 pF (33 ohm at 1 GHz).
* Junction areas: diffusion 0.29 um beyond the gate, ad=as=0.29*W, pd=ps=2*(W+0.29).

* ---- units
* inverter for a code bit: minimum size (the code is static)
.subckt vref_inv a ab vdd vss
XMn ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vref_inv

* one row of a 2-to-4 decoder: NAND2, low when a1 = a0 = 1, straight onto the PMOS switches'
* gates; series nmos at twice minimum width so the stack pulls down like one minimum device
.subckt vref_nand2 a1 a0 selb vdd vss
XMn1 selb a1 na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn0 na a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp0 selb a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 selb a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vref_nand2

.subckt vref_gen vref vr3 vr2 vr1 vr0 vdd vss

* ---- the string: 160 identical units, n<k> the node above unit k
* bottom leg: units 1..119, vss up to n119 (the tap of vr = 0)
XR1 vss n1 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR8 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR9 n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR10 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR11 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR13 n12 n13 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR14 n13 n14 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR15 n14 n15 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR16 n15 n16 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR17 n16 n17 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR18 n17 n18 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR19 n18 n19 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR20 n19 n20 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR21 n20 n21 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR22 n21 n22 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR23 n22 n23 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR24 n23 n24 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR25 n24 n25 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR26 n25 n26 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR27 n26 n27 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR28 n27 n28 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR29 n28 n29 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR30 n29 n30 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR31 n30 n31 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR32 n31 n32 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR33 n32 n33 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR34 n33 n34 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR35 n34 n35 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR36 n35 n36 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR37 n36 n37 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR38 n37 n38 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR39 n38 n39 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR40 n39 n40 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR41 n40 n41 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR42 n41 n42 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR43 n42 n43 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR44 n43 n44 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR45 n44 n45 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR46 n45 n46 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR47 n46 n47 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR48 n47 n48 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR49 n48 n49 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR50 n49 n50 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR51 n50 n51 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR52 n51 n52 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR53 n52 n53 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR54 n53 n54 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR55 n54 n55 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR56 n55 n56 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR57 n56 n57 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR58 n57 n58 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR59 n58 n59 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR60 n59 n60 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR61 n60 n61 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR62 n61 n62 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR63 n62 n63 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR64 n63 n64 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR65 n64 n65 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR66 n65 n66 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR67 n66 n67 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR68 n67 n68 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR69 n68 n69 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR70 n69 n70 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR71 n70 n71 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR72 n71 n72 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR73 n72 n73 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR74 n73 n74 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR75 n74 n75 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR76 n75 n76 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR77 n76 n77 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR78 n77 n78 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR79 n78 n79 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR80 n79 n80 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR81 n80 n81 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR82 n81 n82 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR83 n82 n83 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR84 n83 n84 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR85 n84 n85 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR86 n85 n86 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR87 n86 n87 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR88 n87 n88 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR89 n88 n89 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR90 n89 n90 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR91 n90 n91 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR92 n91 n92 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR93 n92 n93 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR94 n93 n94 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR95 n94 n95 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR96 n95 n96 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR97 n96 n97 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR98 n97 n98 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR99 n98 n99 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR100 n99 n100 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR101 n100 n101 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR102 n101 n102 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR103 n102 n103 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR104 n103 n104 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR105 n104 n105 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR106 n105 n106 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR107 n106 n107 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR108 n107 n108 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR109 n108 n109 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR110 n109 n110 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR111 n110 n111 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR112 n111 n112 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR113 n112 n113 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR114 n113 n114 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR115 n114 n115 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR116 n115 n116 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR117 n116 n117 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR118 n117 n118 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR119 n118 n119 vss sky130_fd_pr__res_high_po w=1.41 l=1
* trim segment: units 120..134, one unit a code step, taps n119 (vr = 0) .. n134 (vr = 15)
XR120 n119 n120 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR121 n120 n121 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR122 n121 n122 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR123 n122 n123 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR124 n123 n124 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR125 n124 n125 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR126 n125 n126 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR127 n126 n127 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR128 n127 n128 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR129 n128 n129 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR130 n129 n130 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR131 n130 n131 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR132 n131 n132 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR133 n132 n133 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR134 n133 n134 vss sky130_fd_pr__res_high_po w=1.41 l=1
* top leg: units 135..160, n134 up to VDD
XR135 n134 n135 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR136 n135 n136 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR137 n136 n137 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR138 n137 n138 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR139 n138 n139 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR140 n139 n140 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR141 n140 n141 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR142 n141 n142 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR143 n142 n143 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR144 n143 n144 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR145 n144 n145 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR146 n145 n146 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR147 n146 n147 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR148 n147 n148 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR149 n148 n149 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR150 n149 n150 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR151 n150 n151 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR152 n151 n152 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR153 n152 n153 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR154 n153 n154 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR155 n154 n155 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR156 n155 n156 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR157 n156 n157 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR158 n157 n158 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR159 n158 n159 vss sky130_fd_pr__res_high_po w=1.41 l=1
XR160 n159 vdd vss sky130_fd_pr__res_high_po w=1.41 l=1

* ---- code inverters and decoders: selb<s> low for s = 2*vr1 + vr0, gselb<g> low for g = 2*vr3 + vr2
XI0 vr0 vr0b vdd vss vref_inv
XI1 vr1 vr1b vdd vss vref_inv
XI2 vr2 vr2b vdd vss vref_inv
XI3 vr3 vr3b vdd vss vref_inv
XD0 vr1b vr0b selb0 vdd vss vref_nand2
XD1 vr1b vr0 selb1 vdd vss vref_nand2
XD2 vr1 vr0b selb2 vdd vss vref_nand2
XD3 vr1 vr0 selb3 vdd vss vref_nand2
XG0 vr3b vr2b gselb0 vdd vss vref_nand2
XG1 vr3b vr2 gselb1 vdd vss vref_nand2
XG2 vr3 vr2b gselb2 vdd vss vref_nand2
XG3 vr3 vr2 gselb3 vdd vss vref_nand2

* ---- first level: tap n<119+vr> onto group node m<vr/4> when selb<vr mod 4> is low
XMs0 m0 selb0 n119 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1 m0 selb1 n120 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2 m0 selb2 n121 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3 m0 selb3 n122 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs4 m1 selb0 n123 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs5 m1 selb1 n124 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs6 m1 selb2 n125 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs7 m1 selb3 n126 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs8 m2 selb0 n127 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs9 m2 selb1 n128 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs10 m2 selb2 n129 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs11 m2 selb3 n130 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs12 m3 selb0 n131 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs13 m3 selb1 n132 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs14 m3 selb2 n133 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs15 m3 selb3 n134 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- second level: group node m<g> onto vref when gselb<g> is low
XMg0 vref gselb0 m0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1 vref gselb1 m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2 vref gselb2 m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg3 vref gselb3 m3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- decoupling: 1900 um^2 to VDD, 500 um^2 to VSS (~2 fF/um^2), the 19:5 ratio of the mid-level
XCt vdd vref sky130_fd_pr__cap_mim_m3_1 w=43.6 l=43.6
XCb vref vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* wire loads (estimates, removed once drawn): vref to the ref gates, ~150 um of met2 (~0.1 fF/um);
* the group nodes ~20 um of met1 each
Cw_vref vref vss 15f
Cw_m0 m0 vss 3f
Cw_m1 m1 vss 3f
Cw_m2 m2 vss 3f
Cw_m3 m3 vss 3f
.ends vref_gen
