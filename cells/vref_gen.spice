* vref_gen: reference for the pseudo-differential rx_in stages, at the pad's loaded mid-level.
* Supplied by the lane supply; drives the ref gates of rx_in (victim lane; a second copy serves the
* neighbours' stages). Budget (architecture sect. 2-3, DR2): within +/-25 mV of the received
* mid-level at every corner; settles in < 1 us from power-up; low impedance against kickback.
* Derivation: the pad is terminated by Rt to VDD and driven by an SST leg of Rd through the line's
*   DC resistance Rdc. '1' = VDD (no current); '0' = VDD*(Rd+Rdc)/(Rd+Rdc+Rt).
*   mid = ('1'+'0')/2 = VDD*(1 - Rt/(2*(Rd+Rdc+Rt))).
*   With Rd = Rt = 50 ohm (the driver's poly tracks rx_term, DR10) and Rdc = 20 ohm (the channel's
*   stated DC resistance, 15-25 ohm; 20 assumed here) -> mid = VDD*(1 - 50/240) = VDD*19/24
*   = 0.7917*VDD = 1.425 V at tt (1.354 V ss_hot, 1.496 V ff_cold).
*   An Rdc of 15 or 25 ohm moves the true mid-level by -/+ 8 mV at 1.8 V: inside the +/-25 mV budget.
* Divider: 24 identical res_high_po units, 5 from VDD to vref and 19 from vref to VSS. Identical
*   units (same w, l, so the same head share) make the ratio exact at every resistor corner and
*   temperature, and it tracks VDD. Unit w=1.41 l=10 ~ 2.6 kohm -> ~62 kohm, ~29 uA (52 uW at tt).
*   Thevenin resistance 5*19/24 units ~ 10 kohm.
* Decoupling: MIM split in the same ratio, 3.8 pF to VDD and 1.0 pF to VSS (C_top/C_bot = 19/5), so
*   the capacitive divider also gives 19/24*VDD: vref follows supply steps and the power-up ramp at
*   once, and the resistors only correct the residual. Kickback sees 4.8 pF (33 ohm at 1 GHz).
.subckt vref_gen vref vr3 vr2 vr1 vr0 vdd vss
* vr3..vr0: trim code (8 = the divider's own point, DR15); not wired yet: the trim is still to be built
* upper leg: 5 units, VDD to vref
XRt1 vdd nt1 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRt2 nt1 nt2 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRt3 nt2 nt3 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRt4 nt3 nt4 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRt5 nt4 vref vss sky130_fd_pr__res_high_po w=1.41 l=10
* lower leg: 19 units, vref to VSS
XRb1 vref nb1 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb2 nb1 nb2 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb3 nb2 nb3 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb4 nb3 nb4 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb5 nb4 nb5 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb6 nb5 nb6 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb7 nb6 nb7 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb8 nb7 nb8 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb9 nb8 nb9 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb10 nb9 nb10 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb11 nb10 nb11 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb12 nb11 nb12 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb13 nb12 nb13 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb14 nb13 nb14 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb15 nb14 nb15 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb16 nb15 nb16 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb17 nb16 nb17 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb18 nb17 nb18 vss sky130_fd_pr__res_high_po w=1.41 l=10
XRb19 nb18 vss vss sky130_fd_pr__res_high_po w=1.41 l=10
* decoupling: 1900 um^2 to VDD, 500 um^2 to VSS (~2 fF/um^2), the 19:5 ratio of the divider
XCt vdd vref sky130_fd_pr__cap_mim_m3_1 w=43.6 l=43.6
XCb vref vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* wire load (estimate): vref to the ref gates, ~150 um of met2 (~0.1 fF/um)
Cw_vref vref vss 15f
.ends vref_gen
