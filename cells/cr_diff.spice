* cr_diff: differentiator of a neighbour's rx_in output, feeding that neighbour's FEXT multiplier.
* Driven by the neighbour's rx_in (differential CML, CM ~1.4 V, 0.3-0.6 V pp, ~280 ohm a side); drives
* the FEXT path's gain stage (fext_amp), which drives the FEXT multiplier. vcm is bias_gen's replica of
* rx_in's output CM, so the output sits at the cursor and post taps' input CM (no DC path from rx_in).
*
* What it must match (DR23; benches/fext.sp, tt, schematic, AC from the aggressor's source): the FEXT
* at the victim's pad is not the derivative of the aggressor's received edge. Against the aggressor's
* pad it rises faster than s (|X/A|/w = 6.2 ps at 0.5 GHz, 7.2 at 1, 10.7 at 2, 15.0 at 5 GHz) with
* a near-flat phase of -60 deg (-90 for -s): a derivative with ~30 deg of extra lead over 1-6 GHz.
* A plain CR (series C, shunt R) cannot follow it: even an ideal one (tau = 0) behind the same rx_in
* and multiplier leaves 66% of the FEXT's rms after the best code, the tap 61 ps late (fext_fit on
* the tap filtered in the frequency domain). As first built (45 fF, 620 ohm) it also ran slower in
* band than its 28.9 ps suggested: the multiplier's input is ~43 fF behind ~1 kohm of swap switch
* (39.5 fF at 1 GHz, 23.6 at 3, 15.9 at 5 GHz), so the 45-degree point (5.5 GHz) hid a ~50 ps time
* constant at 1-2 GHz; the tap lagged the FEXT by 104 ps and the best code removed 15% (tt, on the
* lane's front end as it then stood).
*
* Topology: a differentiator with a lead section (per side):
*   in --C0-- a ;  a --Ra-- vcm ;  a --(R1 || C1)-- out ;  out --R3-- vcm ;  out -- fext_amp.
* C0 feeds a current s*C0*v_in (its impedance dominates in band) that Ra and the branch R1||C1 + R3
* share; C1 bypasses R1 above 1/(2*pi*R1*C1), moving current into R3. So, with Cl the load:
*   H(s) ~ s*C0*Ra*R3/(Ra+R1+R3) * (1 + s*R1*C1) / (1 + s*C1*(R1 || (Ra+R3))) / (1 + s*tau_out)
*   tau_out ~ (Ra || R3) * (C0 + Cl)         (the output node with C1 closing R1; Cl ~ 28 fF in band)
* Values (tt): C0 45 fF, Ra = R3 = 750 ohm, R1 2.2 kohm, C1 56 fF:
*   low-frequency derivative constant C0*Ra*R3/(Ra+R1+R3) = 6.8 ps; above the lead 16.9 ps (x2.5);
*   zero R1*C1 = 123 ps (1.3 GHz), pole C1*(R1 || 1500) = 50 ps (3.2 GHz).
* The load is the FEXT path's gain stage (cells/fext_amp.spice, ~28 fF a side at 1 GHz), which
* restores the gain the lead costs; its degenerated stages add lead of their own, so the section
* here lost half of R1 (4.4 kohm, x3.9 of lead, when it drove the multiplier directly): with the
* two stages, 4.4 kohm left 56.5% of the FEXT's rms at tt (reach 2.66), 2.2 kohm 55.1% (2.92);
* ff_cold 44.2% / 1.75 (benches/fext.sp, schematic, development runs, with stages of one Rdeg).
* C0 is the rx_in's load (each rx_in drives two of these, DR6) and stays at the first build's 45 fF:
* 60 fF (R's scaled to the same time constants) cancelled a little more (37% left against 42%, tt,
* development runs, into the multiplier directly) but took rx_in's bandwidth at ss_hot from above
* 3 GHz to 2.38 GHz (benches/rx_in.sp).
* History (benches/fext.sp, schematic; rms left after the best code / tap lag / reach):
*   first build (45 fF, 620 ohm, into the multiplier): tt 68.6% / 86 ps / 2.54, ss_hot 94.0% /
*     135 ps / 4.59, ff_cold 47.7% / 57 ps / 1.67;
*   lead section with R1 4.4 kohm, into the multiplier: tt 45.1% / 36 ps / 0.73 (this bench on the
*     neighbours' own bias), ss_hot 63.4% / 61 ps / 1.45, ff_cold 67.3% / 16 ps / 0.44 (the code
*     clips at +15); scaling the R's x0.7 at ss_hot gave 55.1%, x1.4 at ff_cold 47.7%;
*   this section with fext_amp: the figures in benches/fext.sp.
* Corners: all five parts are kit R and C, so the shape scales in time with the R x MIM corner
* (x0.71..x1.41); the FEXT (channel) does not. At ss_hot the FEXT also carries the near-end
* crosstalk reflected from the victim's driver (Rout +20%), a broad lobe after the pulse that no
* derivative follows (with a 50 ohm resistor in place of that driver, 69.6% fell to 57.1%, before
* the neighbours had their own bias).
* The corner trim ft (DR23) is not here but in fext_amp: scaling all three R's here by 0.5 moved
* the tap's lag by 11 ps at tt and 17 ps at ss_hot for half the reach (54 -> 43 ps, 89 -> 72 ps;
* fext bench, run 2, schematic, sizes scaled by a deck parameter), while the gain stages' loads and
* tails move it two to three times as far for the same reach (cells/fext_amp.spice).
* cr_tau_ps as benches/cr_diff.sp defines it (H's phase through 45 deg) reads 22.6 / 29.1 / 17.4 ps
* (tt / ss_hot / ff_cold, into fext_amp; 12.1 / 16.6 / 8.7 with R1 4.4 kohm into the multiplier):
* the lead lifts the phase in band, so the 20-40 ps window of a plain CR does not describe it well.
* Same bench: derivative constant 6.8 / 9.4 / 4.9 ps at 10 MHz, input load 43 / 48 / 38 fF a side.
.subckt cr_diff inp inn outp outn vcm vss
* series capacitors C0: MIM w=l=4.6 um (~45 fF with the kit's edge growth); the kit model carries no
* bottom-plate capacitance (met3 plate ~21 um^2, under 1 fF to substrate)
XC0p inp ap sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XC0n inn an sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
* Ra: res_high_po w=2.85 l=5.32 (~143 ohm of heads + 114 ohm/um, tt) ~750 ohm; wide, so the heads'
* share and the body's substrate capacitance stay small
XRap ap vcm vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRan an vcm vss sky130_fd_pr__res_high_po w=2.85 l=5.32
* lead section R1 || C1: res_high_po w=1.41 l=8.4 (~289 ohm of heads + 228 ohm/um) ~2.2 kohm;
* MIM w=l=5.14 um (~56 fF)
XR1p ap outp vss sky130_fd_pr__res_high_po w=1.41 l=8.4
XR1n an outn vss sky130_fd_pr__res_high_po w=1.41 l=8.4
XC1p ap outp sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
XC1n an outn sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
* R3: the output's shunt to vcm, as Ra
XR3p outp vcm vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XR3n outn vcm vss sky130_fd_pr__res_high_po w=2.85 l=5.32
* wire loads (estimates): the block sits beside the summer; ~20 um of met2 to the FEXT multiplier
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends cr_diff
