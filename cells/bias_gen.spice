* bias_gen: the lane's bias voltages, from kit resistors; no ideal source.
* vbn  : gate of a diode-connected reference NMOS (nfet_01v8 W=5 L=0.5) carrying ~250 uA at tt, so
*        every CML tail (nfet_01v8, L=0.5) carries ~50 uA per um of W. The reference current is
*        (VDD - Vgs)/Rref with Rref a res_high_po, so a tail current times a res_high_po load (the
*        CML swing) follows the resistor corner: I*RL ~ (VDD - Vgs)*RL/Rref.
* vcas : cascode gate of the multipliers, 0.9*VDD from a res_high_po divider (ratio set by the
*        multiplier's headroom; see cells/mult.spice).
* vcm  : replica of rx_in's output common mode, VDD - Rrep*Irep with Irep mirrored from vbn and
*        Rrep the same res_high_po as rx_in's load, scaled; biases the CR differentiators' shunt R.
* vcms : summing-node and threshold common mode, 0.75*VDD from a res_high_po divider.
* All outputs are MIM-decoupled; they are static (gates and slow references), so the dividers can be
* high impedance; the ladder and the CMFB take no DC current from vcms.
.subckt bias_gen vbn vcas vcm vcms vdd vss
* --- current reference: Rref = res_high_po w=0.69 (unit width of the kit's fixed-width resistor)
* l=5 -> ~2.6 kohm with heads; (1.8 - 1.12)/2.7k ~ 250 uA at tt.
XRref vdd nref vss sky130_fd_pr__res_high_po w=0.69 l=5
* reference diode: W=5 L=0.5, the unit that the tails mirror (50 uA per um of W)
XMref nref nref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vbn is the reference diode's gate; a series res_high_po and MIM filter the supply noise that
* the tails would otherwise see (RC ~ 9k * 1 pF ~ 9 ns, far below nothing at the data rate matters)
XRvbn nref vbn vss sky130_fd_pr__res_high_po w=0.69 l=18
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* --- vcm replica: rx_in's output CM is VDD - RL*Itail with RL = four res_high_po w=1.41 l=3.7 in
* parallel (282 ohm) and Itail = its W=29 mirror a side (cells/rx_in.spice). The replica is one of
* those units at a quarter of the current (W=7.25), so it drops the same voltage at every corner.
XMrep vcmr vbn vss vss sky130_fd_pr__nfet_01v8 w=7.25 l=0.5 ad=2.1 as=2.1 pd=15.08 ps=15.08
XRrep vdd vcmr vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRvcm vcmr vcm vss sky130_fd_pr__res_high_po w=0.69 l=18
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* --- vcms = 0.75*VDD: 1 unit from VDD, 3 units to ground (units w=0.69 l=20 ~ 9.9 kohm each)
XRs1 vdd vcms vss sky130_fd_pr__res_high_po w=0.69 l=20
XRs2 vcms ns1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRs3 ns1 ns2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRs4 ns2 vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XCvcms vcms vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* --- vcas = 0.9*VDD: 1 unit from VDD, 9 units to ground (units w=0.69 l=20 ~ 9.9 kohm each).
* The multiplier's cascode source then sits ~0.85 V at tt, leaving its input device (gate at the
* 1.30-1.50 V input CM) out of triode at ss_hot, and its cascode > 0.3 V above Vdsat (cells/mult.spice).
XRc1 vdd vcas vss sky130_fd_pr__res_high_po w=0.69 l=20
XRc2 vcas nc1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRc3 nc1 nc2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRc4 nc2 nc3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRc5 nc3 nc4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRc6 nc4 nc5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRc7 nc5 nc6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRc8 nc6 nc7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRc9 nc7 nc8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRc10 nc8 vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XCvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads (estimates): each bias net runs ~300 um of met2 along the lane (~0.1 fF/um)
Cw_vbn vbn vss 30f
Cw_vcas vcas vss 30f
Cw_vcm vcm vss 30f
Cw_vcms vcms vss 30f
.ends bias_gen
