* fext_amp: gain of a FEXT path, between cr_diff and its FEXT multiplier (DR23): two degenerated
* CML stages (a CTLE-like unit, instanced twice).
* Driven by cr_diff (output at vcm, ~1.37 V at tt, ~400 ohm a side in band); drives one FEXT
* multiplier input (PMOS swap switch into NMOS unit gates, ~40 fF a side at 1 GHz).
* Why: the lead section that gives cr_diff the FEXT's shape costs the gain the tap's reach needs
* (full scale >= 2x the channel's nominal FEXT at the summing node, every corner). Without a gain
* stage the full-scale tap reached 0.73 of the FEXT's peak at tt (benches/fext.sp, schematic).
* Why degenerated: a plain CML stage (gain 3.2, 6.5 GHz into the multiplier, tt) made the tap 22 ps
* later at tt and 31 ps later at ss_hot (fext bench: 61% / 85% of the FEXT's rms left, from 45% /
* 63%); the RC degeneration puts a zero on each stage's own output pole, so a stage adds gain with
* little delay (one such stage: tap lag 37 ps against 36 without it, tt), and its lead tracks the
* resistor x MIM corner in the same direction as cr_diff's lag (too little to offset it: the figures
* below). Two stages, since one gave 1.9x of reach and ff_cold needs 4.5x.
* Unit stage (per side): input nfet_01v8_lvt W=24 L=0.15 on its own tail (vbn, the rx_in convention:
*   L=0.5, ~50 uA per um of W at tt: W=14 -> ~0.7 mA), Rdeg between the two sources with a MIM
*   across it, res_high_po load RL ~565 ohm to vdd.
*   Gain at low frequency RL/(Rdeg/2 + 1/gm) ~565/(134 + 180) ~1.8, above the zero gm*RL ~3.2;
*   zero 1/(2*pi*Rdeg*Cdeg) (Rdeg*Cdeg ~100 ps, 1.6 GHz), pole (1 + gm*Rdeg/2) higher (~57 ps).
*   Output CM = VDD - RL*Itail: Itail from vbn ((VDD - Vgs)/Rref in bias_gen) times the res_high_po
*   RL follows the resistor corner as in rx_in (drop ~0.40 V), so each stage's output sits at the
*   next gate's 1.30-1.50 V (the second stage and the multiplier see the same CM as the first).
*   Signal: for a full aggressor edge cr_diff's output peaks at 18 mV diff and the stage's output
*   at 67 mV (benches/fext.sp, ff_cold), inside both stages' linear range (Rdeg x Itail ~0.19 V).
* Cost: 2 x ~1.4 mA on vdd_rx a FEXT path, two paths a lane (left and right): 5.5 mA at tt, 9.8 mW,
*   4.9 pJ/bit at 2 Gb/s (the lane was at 36.0 pJ/bit without it; limit 55).
* benches/fext_amp.sp (schematic, driven through cr_diff, into the FEXT multiplier at +15;
*   tt / ss_hot / ff_cold): gain at 10 MHz 2.94 / 2.70 / 2.78, at 1 GHz 3.48 / 3.43 / 3.06, peaking
*   4.4 / 4.1 / 4.3 dB, current 2.73 / 2.06 / 3.57 mA, output CM 1.41 / 1.36 / 1.46 V, input load
*   31 / 32 / 30 fF a side at 1 GHz.
* benches/fext.sp with cr_diff (schematic; rms left after the best code / tap lag / reach):
*   tt 59.4% / 54 ps / 3.50, ss_hot 83.6% / 88 ps / 5.47, ff_cold 45.9% / 33 ps / 2.12.

* --- unit stage: one degenerated CML stage; ip/in input, op/on output (op - on = +A*(ip - in))
.subckt fext_amp_stage ip in op on vbn vdd vss
* input pair: LVT W=24 L=0.15 (8 fingers of 3 um), ~0.7 mA a side: gm ~5.6 mS; LVT so the sources
* sit ~0.85 V and the tails keep headroom at ss_hot. Drains crossed for a non-inverting stage.
* Junctions: nf=8 -> drain 4 inner strips, source 3 inner + 2 outer (0.29 um, 3 um fingers)
XM1 on ip sa vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
XM2 op in sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
* tails: W=14 L=0.5 (2 fingers of 7 um), ~0.7 mA each at tt
XM3 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=0.58 ps=16.2
XM4 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=0.58 ps=16.2
* degeneration: res_high_po w=2.85 l=1.1 (~143 ohm of heads + 114 ohm/um) ~270 ohm: gm*Rdeg/2
* ~0.75, so the stage's lead spans ~1.75x (360 ohm, 2x, gave 12% less reach for 4 ps less lag, tt);
* MIM w=l=13.2 um (~370 fF): Rdeg*Cdeg ~100 ps (zero ~1.6 GHz; 130 ps added reach but not lead)
XRd sa sb vss sky130_fd_pr__res_high_po w=2.85 l=1.1
XCd sa sb sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
* loads: 2 x res_high_po w=1.41 l=3.7 (~1.13 kohm each with its head, rx_in's unit) -> ~565 ohm a
* side; 565 ohm x 0.7 mA ~0.40 V drop -> CM ~1.40 V at tt
XRl1 vdd op vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl2 vdd op vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl3 vdd on vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl4 vdd on vss sky130_fd_pr__res_high_po w=1.41 l=3.7
.ends fext_amp_stage

.subckt fext_amp inp inn outp outn vbn vdd vss
* first stage: loaded by the second stage's gates (~30 fF a side) and ~10 um of met1
Xs1 inp inn mp mn vbn vdd vss fext_amp_stage
Cw_mp mp vss 1f
Cw_mn mn vss 1f
* second stage: into the FEXT multiplier
Xs2 mp mn outp outn vbn vdd vss fext_amp_stage
* wire loads (estimates): the block sits between cr_diff and the summer, ~20 um of met2 each way
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends fext_amp
