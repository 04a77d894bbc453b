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
* Cost (before the trim): 2 x ~1.4 mA on vdd_rx a FEXT path, two paths a lane (left and right):
*   5.5 mA at tt, 9.8 mW, 4.9 pJ/bit at 2 Gb/s (the lane was at 36.0 pJ/bit without it; limit 55).
*   With the trim at tt's code (ft = 1) a path draws 4.61 mA: +3.75 mA on vdd_rx a lane, ~+3.4
*   pJ/bit, so ~46.4 pJ/bit from the lane bench's 43.0 (an estimate from benches/fext_amp.sp's
*   currents; the lane bench has not run with the trim).
* benches/fext_amp.sp (schematic, driven through cr_diff, into the FEXT multiplier at +15;
*   tt / ss_hot / ff_cold), before the trim: gain at 10 MHz 2.94 / 2.70 / 2.78, at 1 GHz 3.48 /
*   3.43 / 3.06, peaking 4.4 / 4.1 / 4.3 dB, current 2.73 / 2.06 / 3.57 mA, output CM 1.41 / 1.36 /
*   1.46 V, input load 31 / 32 / 30 fF a side at 1 GHz.
*   With the trim, at ft = 0 / 1 / 2 / 3: current tt 2.73 / 4.61 / 5.24 / 7.07 mA, ss_hot 2.06 /
*   3.47 / 3.93 / 5.27, ff_cold 3.57 / 6.04 / 6.87 / 9.30; gain at 1 GHz tt 3.53 / 1.98 / 1.27 /
*   0.83 (ss_hot 3.44 / 1.97 / 1.40 / 0.91); output CM tt 1.41 / 1.43 / 1.44 / 1.45 V, ss_hot 1.36
*   / 1.38 / 1.40 / 1.40, ff_cold 1.46 / 1.47 / 1.49 / 1.49; input load tt 31 / 28 / 25 / 23 fF.
* benches/fext.sp with cr_diff (schematic; rms left after the best code / tap lag / reach), before
*   the trim: tt 59.4% / 54 ps / 3.50, ss_hot 83.6% / 88 ps / 5.47, ff_cold 45.9% / 33 ps / 2.12;
*   with it, at each corner's best ft: tt 49.8% / 40 / 2.28 (ft = 1), ss_hot 51.6% / 41 / 1.97
*   (ft = 3), ff_cold 45.3% / 22 / 1.33 (ft = 1); every setting in benches/fext.sp.

* --- the corner trim ft (DR23): ft1 ft0 (0..3, binary, one code for the bundle; higher = faster)
* Why here: the FEXT leads the aggressor's received edge by ~24 ps at tt (the channel's, fixed),
* while cr_diff adds ~14 ps and these two stages ~20 ps (benches/fext.sp, tt, peaks of the nodes);
* at ss_hot the path is also wider (10%-to-peak 134 ps against the FEXT's 98). Scaling cr_diff's
* three R's by 0.5 moved the tap's lag by only 11 ps at tt (54 -> 43 ps) for half the reach, while
* these stages' loads at x0.7 moved it 17 ps for 0.62 of the reach (fext bench, run 2, schematic,
* sizes scaled by a deck parameter). So the trim scales each stage's tail current up and its load
* resistance down together (s = current scale, loads / s): the output CM (VDD - RL*Itail) stays
* where it is, the output pole moves with 1/s; the gain falls, as the degeneration R stays.
* At the two fast codes the degeneration R also rises x1.5 (more lead from the same MIM).
*   ft = 0: s = 1     (the path as before the trim, every leg off; ~5 ps later with the off legs)
*   ft = 1: s = 1.75  (three tail legs and the ft0 load leg): the typical corner's code
*   ft = 2: s = 2,    Rdeg x1.5 (four tail legs and the ft1 load leg)
*   ft = 3: s = 2.75, Rdeg x1.5 (seven tail legs and both load legs): the slow corner's code
* Steps: at tt s = 1.5 left 51.9% (tap lag 44 ps, reach 2.56) and s = 1.75 49.8% (40 ps, 2.28);
* s = 2 without the degeneration's step 41.8% at reach 1.47 (loads alone x0.55): reach sets the
* top of ft = 1. At ss_hot s = 2.5 with Rdeg x1.5 left 52.9% (42 ps, 2.17) (fext bench, schematic).
* Legs: a tail leg (fext_amp_tail: W=3.5 L=0.5, ~0.17 mA a side at tt, behind an NMOS drain switch)
* adds a quarter of the stage's tail; ft0 switches three, ft1 four. The load legs are one a bit
* (below), ~0.75 kohm (ft0) and ~0.52 kohm (ft1) a side. Not one load leg a unit: an off leg loads
* the output, and with three unit legs (W=20 switches at vdd, resistors on the output) the path at
* ft = 0 came out 13 ps later than before the trim (tap lag 67 ps against 54, tt, fext bench,
* schematic). The degeneration's parallel leg is on at ft1 = 0.

* --- one tail leg of the trim (both sides of one stage): sa/sb the stage's sources; en the ft bit
.subckt fext_amp_tail sa sb en vbn vss
* W=3.5 L=0.5 (a quarter of the stage's tail, two 7 um fingers), ~0.17 mA each at tt, vbn as the
* stage's
XMt1 ta vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMt2 tb vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* drain switches: NMOS W=4 L=0.15, gate at VDD, source ~0.8 V with body effect: ~0.76 kohm (tt)
* to 1.2 kohm (ss_hot), ~0.13 / 0.15 V at the leg's current; the tail keeps ~0.6 V of Vds
XMs1 sa en ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2 sb en tb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fext_amp_tail

* --- unit stage: one degenerated CML stage; ip/in input, op/on output (op - on = +A*(ip - in))
.subckt fext_amp_stage ip in op on ft1 ft0 ft1b ft0b vbn vdd vss
* input pair: LVT W=24 L=0.15 (8 fingers of 3 um), ~0.7 mA a side: gm ~5.6 mS; LVT so the sources
* sit ~0.85 V and the tails keep headroom at ss_hot. Drains crossed for a non-inverting stage.
* Junctions: nf=8 -> drain 4 inner strips, source 3 inner + 2 outer (0.29 um, 3 um fingers)
XM1 on ip sa vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
XM2 op in sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
* tails: W=14 L=0.5 (2 fingers of 7 um), ~0.7 mA each at tt
XM3 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=0.58 ps=16.2
XM4 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=0.58 ps=16.2
* degeneration: ~270 ohm at ft = 0, 1 and ~405 ohm at ft = 2, 3: res_high_po w=2.85 l=2.3 (~143 ohm
* of heads + 114 ohm/um) ~405 ohm, and in parallel, on while ft1 = 0, two res_high_po w=2.85 l=1.64
* (~330 ohm each) about an LVT NMOS switch W=16 L=0.15 nf=4 (gate at VDD, sources ~0.85 V: ~0.15
* kohm at tt, 0.07 ff_cold, 0.37 ss_hot), ~810 ohm: 405 || 810 = 270 ohm at tt. gm*Rdeg/2 ~0.75 (x1.5 at ft = 2, 3), so the stage's lead spans
* ~1.75x (~2.1x) (360 ohm, 2x, gave 12% less reach for 4 ps less lag, tt, before the trim);
* MIM w=l=13.2 um (~370 fF): Rdeg*Cdeg ~100 ps (zero ~1.6 GHz; ~150 ps at ft = 2, 3)
XRd sa sb vss sky130_fd_pr__res_high_po w=2.85 l=2.3
XRdp1 sa da vss sky130_fd_pr__res_high_po w=2.85 l=1.64
XMd da ft1b db vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=10.32
XRdp2 db sb vss sky130_fd_pr__res_high_po w=2.85 l=1.64
XCd sa sb sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
* loads: 2 x res_high_po w=1.41 l=3.7 (~1.13 kohm each with its head, rx_in's unit) -> ~565 ohm a
* side; 565 ohm x 0.7 mA ~0.40 V drop -> CM ~1.40 V at tt
XRl1 vdd op vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl2 vdd op vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl3 vdd on vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl4 vdd on vss sky130_fd_pr__res_high_po w=1.41 l=3.7
* the trim's tail legs: three on ft0, four on ft1 (each its own instance: mismatch is drawn per device)
Xk0 sa sb ft0 vbn vss fext_amp_tail
Xk1 sa sb ft0 vbn vss fext_amp_tail
Xk2 sa sb ft0 vbn vss fext_amp_tail
Xk3 sa sb ft1 vbn vss fext_amp_tail
Xk4 sa sb ft1 vbn vss fext_amp_tail
Xk5 sa sb ft1 vbn vss fext_amp_tail
Xk6 sa sb ft1 vbn vss fext_amp_tail
* the trim's load legs: a PMOS from vdd onto the output, in triode when on (gate at 0: Vsg = VDD,
* Vsd ~0.4 V), off with its gate at VDD. The switch is the whole leg, with no resistor: an off leg
* then hangs only the drain's junction and overlap on the output. With a resistor on the output
* and the switch at vdd, the off legs' resistors and switch drains put ft = 0 ~7 degrees behind the
* path before the trim at 2 GHz; a resistor at vdd and the switch on the output ran slower when on
* (benches/fext_amp.sp and fext.sp, tt, development runs); this way ft = 0 is ~3.5 degrees behind.
* The leg's resistance follows the PMOS corner (a W=4 one measured ~1.04 kohm at tt, 1.30 ss_hot,
* 0.84 ff_cold, at 0.35 mA), which moves the output CM by under 40 mV across the codes (1.41 /
* 1.43 / 1.44 / 1.45 V at ft = 0..3, tt; 1.36..1.40 ss_hot, 1.46..1.49 ff_cold; fext_amp's AC
* deck, development runs).
* ft0: W=5.5 L=0.15 (one finger), ~0.75 kohm: the stage's load (~565 ohm) / 0.75
XPl0p op ft0b vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
XPl0n on ft0b vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
* ft1: W=8 L=0.15 nf=2 (drain one inner strip on the output), ~0.52 kohm: ~ the stage's load / 1
XPl1p op ft1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XPl1n on ft1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
.ends fext_amp_stage

.subckt fext_amp inp inn outp outn ft1 ft0 vbn vdd vss
* the trim's inverses for the load legs' PMOS and the degeneration's switch: minimum inverters
* (static codes; each drives ~0.2 pF of switch gates)
XIn1 ft1b ft1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp1 ft1b ft1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn0 ft0b ft0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp0 ft0b ft0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* first stage: loaded by the second stage's gates (~30 fF a side) and ~10 um of met1
Xs1 inp inn mp mn ft1 ft0 ft1b ft0b vbn vdd vss fext_amp_stage
Cw_mp mp vss 1f
Cw_mn mn vss 1f
* second stage: into the FEXT multiplier
Xs2 mp mn outp outn ft1 ft0 ft1b ft0b vbn vdd vss fext_amp_stage
* wire loads (estimates): the block sits between cr_diff and the summer, ~20 um of met2 each way
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends fext_amp
