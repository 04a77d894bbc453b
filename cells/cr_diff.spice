* cr_diff: CR differentiator of a neighbour's rx_in output, feeding that neighbour's FEXT multiplier.
* Driven by the neighbour's rx_in (differential CML, CM ~1.4 V, 0.3-0.6 V pp); drives one FEXT
* multiplier input (PMOS swap switch into NMOS unit gates). vcm is bias_gen's replica of rx_in's output CM, so
* the output sits at the same CM as the cursor and post taps' inputs (no DC path from rx_in).
* Budget (architecture sect. 3): time constant R*(C + C_load) ~20-40 ps; the microstrip FEXT is the
*   aggressor's derivative, and this gives it: H(s) = s*R*C / (1 + s*R*(C + C_load)).
* Sizing (per side), for the multiplier's real input (PMOS swap switch, ~0.5 kohm, in series with
* its unit gates, so the load seen here at GHz is only ~10 fF: in-band gain C/(C+C_load) ~ 0.83):
*   C = 45 fF MIM (w=l=4.6): small, because each rx_in output drives two of these (DR6 bandwidth).
*   R = ~620 ohm res_high_po (w=2.85: head ~115 ohm + body ~505 ohm at l=4.2) to vcm:
*     R*C ~ 28 ps and tau ~ 28 ps at tt (corner ~5.6 GHz); |H| at 1 GHz ~ 0.16.
*   Kit spread: R x0.83..x1.19 and MIM x0.86..x1.15 (area and edge) give tau x0.71..x1.41, which
*   fills the 20-40 ps window: benches/cr_diff.sp (schematic) 28.5 ps tt, 40.1 ss_hot, 20.1 ff_cold.
.subckt cr_diff inp inn outp outn vcm vss
* series capacitors: MIM w=l=4.6 um (~45 fF with the kit's edge growth); the kit model carries no
* bottom-plate capacitance (met3 plate ~21 um^2, well under 1 fF to substrate)
XCp inp outp sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCn inn outn sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
* shunt resistors to vcm: w=2.85 keeps the head share (~1/5) and the body's substrate capacitance small
XRp outp vcm vss sky130_fd_pr__res_high_po w=2.85 l=4.2
XRn outn vcm vss sky130_fd_pr__res_high_po w=2.85 l=4.2
* wire loads (estimates): the block sits beside the summer; ~20 um of met2 to the FEXT multiplier
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends cr_diff
