* fext_amp: gain stage of a FEXT path, between cr_diff and its FEXT multiplier (DR23).
* Driven by cr_diff (output at vcm, ~1.40 V at tt, ~375 ohm a side in band); drives one FEXT
* multiplier input (PMOS swap switch into NMOS unit gates, ~40 fF a side at 1 GHz).
* Why: the lead section that gives cr_diff the FEXT's shape costs the gain the tap's reach needs
* (full scale >= 2x the channel's nominal FEXT at the summing node, every corner). Without this stage
* the full-scale tap reached 0.74 / 1.45 / 0.44 of the FEXT's peak (tt / ss_hot / ff_cold,
* benches/fext.sp, schematic); the shortfall is x2.7 at tt and x4.5 at ff_cold.
* Topology: one CML pair, undegenerated, one tail from vbn (bias_gen; the rx_in convention, L=0.5,
*   ~50 uA per um of W at tt), res_high_po loads to vdd.
*   Gain A = gm*RL. It is left undegenerated on purpose: gm falls hot and slow and rises cold and
*   fast, RL follows the resistor corner, so A is higher at ff_cold than at ss_hot, against
*   cr_diff's R x MIM constant (x0.71 at ff_cold, x1.41 at ss_hot): the stage narrows the spread of
*   reach over the corners instead of copying it.
*   Output CM = VDD - RL*Itail/2: Itail from vbn ((VDD - Vgs)/Rref) times the res_high_po RL
*   follows the resistor corner as in rx_in, so the CM stays in the multiplier's 1.30-1.50 V.
*   Signal: cr_diff's output peaks at ~23 mV diff for a full aggressor edge (tt), ~0.1 V out:
*   well inside the pair's linear range (Vov ~0.1 V).
* Cost: the tail current on vdd_rx, two stages a lane (left and right FEXT): see the tail below.
.subckt fext_amp inp inn outp outn vbn vdd vss
* input pair: nfet_01v8_lvt W=24 L=0.15 (8 fingers of 3 um) at ~0.7 mA: moderate inversion,
* gm ~7 mS for A ~4 with RL ~565 ohm; LVT so the source sits ~0.85 V and the tail keeps headroom.
* Junctions: nf=8 -> drain 4 inner strips, source 3 inner + 2 outer (0.29 um, 3 um fingers).
* Drains crossed (inp drives outn's device side) so that outp - outn = +A*(inp - inn).
XM1 outn inp s vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
XM2 outp inn s vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
* tail: rx_in convention (L=0.5, 50 uA per um of W): W=28 -> ~1.4 mA at tt; 4 fingers of 7 um
XM3 s vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=1.16 ps=15.6
* loads: 2 x res_high_po w=1.41 l=3.7 (~1.13 kohm each with its head, rx_in's unit) -> ~565 ohm a
* side; 565 ohm x 0.7 mA ~ 0.40 V drop -> CM ~1.40 V at tt
XRl1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl3 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl4 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.7
* wire loads (estimates): the stage sits between cr_diff and the summer, ~20 um of met2 each way
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends fext_amp
