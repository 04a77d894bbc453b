* summer: four signed multipliers (cursor c, post p, left FEXT fl, right FEXT fr) on one
* resistive summing node sump/sumn, its load and its common-mode control. The drawn block.
* Inputs: rx_in (c), dly_line (p), cr_diff of each neighbour (fl, fr); CM ~1.42 V, diff CML.
* Drives three StrongARM slicers (even, odd, error) whose inputs sit at vcms.
* Budget (architecture sect. 3, 7; DR1, DR13, DR22): sum CM at vcms (0.75 VDD) within +/-50 mV
* for every code set; BW >= 1.4 GHz at ss_hot after extraction, so >= 1.71 GHz on the schematic
* with the floorplan's wire loads below (goal 2 GHz), all codes +15, with slicer loads;
* <= 0.6 V pp diff; cursor gain ~0.8-1 at code 15 (not met: 0.60 at tt, 0.55 at ss_hot, see RL).
* Summing-node capacitance a side at ss_hot (summer bench deck, AC admittance, first cut with
* 30 fF of wire): slicers 62 fF, 60 cascode drains 47 fF, wire 30 fF, RL/sinks/sense 10 fF:
* ~150 fF. The multipliers now put 4 shared cascodes a side on the node (see mult) and the wire
* comes from the floorplan below.
* Common-mode scheme: RL from VDD to each side, held at vcms by a CMFB that steers an NMOS sink
* on each side. RL drops VDD - vcms = 0.25 VDD whatever the codes, so it carries a fixed
* (VDD - vcms)/RL ~1.03 mA a side at tt; the multipliers add N_on x Is a side (Is, a unit's standing
* current: its input device less its bleed, see mult), and the sink takes the difference. One
* actuator that always conducts, on a node whose CM impedance is RL/2, so the loop has one slow pole
* and the summing node's pole (GHz) far above it; no PMOS at the summing node (0.45 V of headroom
* would need a >100 um PMOS, ~100 fF of drain).
*
* Summing node at DC (DR28, DR30; architecture sect. 7). Operating points of the summer bench's
* circuit (summer, bias_gen, three slicers, inputs at 1.42 V through 250 ohm), schematic, one
* sample, cells of 3d7d7cc (mult's replica loop, share ~0.77); the peak is a cursor unit's current
* swing with its input at the negative peak of 0.6 V pp diff (-0.15 V a side); "casc at peak" is
* the cursor's stage-0 cascode current on that side there (op with the input at +-0.15 V a side);
* RL at all +15 is the sink's current plus the four multipliers' cascode currents:
*   corner             RL all 0   RL all +15   sink at all +15   Is     peak   casc at peak
*   tt                 1.03 mA    1.07 mA      241 uA            13.8   14.3   0.78 uA
*   ss_hot             0.81       0.85         173               11.2   11.2   0.97
*   ff_cold            1.31       1.35         298               17.8   17.6   1.42
*   fs hot (s_fs_hot)  0.91       0.98         296               11.2   12.1   0.48
*   sf hot (s_sf_hot)  0.91       1.01          46               16.3   13.2   4.07
*   h_sf_high          0.81       0.91          33               14.9   12.2   3.61
* The same on the cells of 5b7fc00 (replica diode of 4 fingers mirrored 3:4, share ~0.73; 3 sigma
* the stage-0 cascode's current over 20 fixed-seed mismatch samples at all codes +15, signoff sim
* --samples 20; not rerun on 3d7d7cc):
*   corner            RL all 0   RL all +15   sink at all +15   Is     peak          3 sigma (stage 0)
*   tt                1.03 mA    1.08 mA       88 uA            16.6   14.5 (11.1)   10.4 uA
*   ss_hot            0.81       0.86          37               13.7   11.4 (8.7)     7.8
*   ff_cold           1.31       1.38         102               21.2   17.9 (13.7)   12.6
*   fs hot (s_fs_hot) 0.91       0.97         266               11.8   12.2 (9.3)     8.9
*   (in brackets 0.46 V pp, rx_in's least swing, scaled; at sf hot, 1ffe21b, the sink was at its
*   floor, 4.6 uA, and the CM 142 mV below vcms: the share there was 0.68)
*   (all codes 0: no unit conducts, the sink takes all of RL's current: 0.81-1.31 mA, inside its
*   range; the sink's floor, where the CMFB still holds the CM within 16 mV, is ~40 uA at ss_hot.
*   In the mismatch samples at all +15 the sink fell to 9.0 / 8.3 / 7.0 uA at tt / ss_hot / ff_cold
*   in the worst sample (5b7fc00): the replica's own mismatch moves a multiplier's 30 bleeds
*   together. The CM distance (DR1) in mismatch was not run, on either build.)
* At all codes +15 the room the units share is RL's fixed current less the sink's floor; a share
* that is the same at every corner gives Is = (1 - share) x the unit's current, which follows the
* NMOS corner, while the room follows VDD/RL: the sf corners (the units' current highest against
* RL's) set the share's least value (0.762 at h_sf_high leaves the CM 38 mV below vcms; the sink
* there at 33 uA, below the ~40 uA where it holds 16 mV), and every other corner then leaves the
* sink more than its floor (241 uA at tt): ~2.5 uA a unit of standing current at tt that a share
* set by code count or by the sink (below) would give back.
* The rule, standing current at least twice the peak at -3 sigma, is not met at any corner:
* tt stage 0 had 16.6 - 10.4 = 6.2 uA against 2 x 14.5 = 29 uA (5b7fc00; on 3d7d7cc Is is 13.8 uA
* at tt and the mismatch samples were not rerun). It cannot be met at all codes +15
* in this scheme: there 60 units a side share RL's room, so Is <= ((VDD - vcms) - I_floor*RL)/(60*RL)
* while the peak is Gm*Vpk = G15*Vpk/(15*RL) (G15 the cursor gain at +15, Vpk the input's peak a
* side), so Is/peak <= ((VDD - vcms) - I_floor*RL)/(4*G15*Vpk): 0.45 V/(4 x 0.60 x 0.15 V) = 1.25
* at tt with no floor, whatever RL. Twice the peak at 0.6 V pp needs VDD - vcms >= 0.72 V
* (vcms <= 1.08 V at 1.8 V), below the cascodes' x (0.71-0.90 V) plus their Vds and the node's own
* 0.15 V swing. Counting the FEXT inputs at their real peak (~67 mV diff, fext_amp) does not help
* while every unit takes one share. What would: standing current set per code count (a CMFB that
* lowers the bleeds' share as N_on falls: Is = room/N_on, ~29 uA a unit at tt's trained codes,
* N_on = 36, about twice the 0.6 V pp peak before mismatch), which needs a bleed-gate port on mult
* (the benches that load a stage with a bare mult instance carry its port list); and a lower vcms,
* traced through the slicers, ladder and bias_gen. What is done here: the bleed share is held at
* 0.75-0.78 at every sweep and hot corner (mult's replica loop), which fills the room at all +15 at
* the sf corners (the sink at 33-46 uA at sf hot) and keeps the fs hot standing current at 11.2 uA
* (3.8 uA before the bleeds were mended, 11.8 on 1ffe21b, whose share spread 0.68-0.77 took the CM
* 142 mV below vcms at s_sf_hot). Summer bench at all +15 (schematic), cursor DC gain small-signal /
* full swing (+-0.3 V diff): s_fs_hot 0.429 / 0.320 (first cut, d9bfedb) -> 0.532 / 0.501 (1ffe21b)
* -> 0.528 / 0.493 (3d7d7cc); tt 0.596 / 0.583 -> 0.587 / 0.563; ss_hot 0.547 / 0.525 -> 0.541 /
* 0.510; ff_cold 0.609 / 0.599 -> 0.598 / 0.579. A cursor stage-0 cascode at the negative peak
* keeps 0.48 uA at fs hot and 0.78 uA at tt (0.7 / 2.7 uA on 1ffe21b, ~0 before: cut off).
* Each multiplier's current at code 15 (architecture sect. 3: <= 2 mA), read two ways. The sum of
* its device currents, 30 unit input devices and the replica, by operating point of the same circuit
* (cells of 5b7fc00): 1.91 / 1.55 / 2.40 / 1.60 mA at tt / ss_hot / ff_cold / fs hot; the units'
* current is (1.42 V - Vgs)/Rdeg and follows the resistor corner, as the gain does (RL/Rdeg). What it
* adds to the supply going from code 0 to +15 (the summer bench's mult_supply_*_ma, row mult_current):
* its bleeds only, since the units' standing current comes through RL, whose current is fixed and
* which the sink takes while the multiplier is off: 1.73 mA at ff_cold (signoff sim, schematic),
* 1.38 / 1.12 / 1.18 at tt / ss_hot / fs hot by the same operating points. The budget is read as
* the second, the current the multiplier costs the lane's supply; holding the device sum within
* 2 mA at ff_cold would need ~20% more Rdeg (~10% less gain) or a current that does not track the
* resistors (the gain would then follow their -18/+21% spread).
* Offset (DR30), the summer's own circuit at one CM with no differential input, 20 fixed-seed
* samples at tt (sigma at LEVEL's codes c +13 / at tt's trained codes c +13, p -1, fl +8, fr +14):
* first cut 12.6 / 14.5 mV; the largest share was RL's heads (6.3%/sqrt(w) of ~190 ohm at w=2, times
* RL's fixed 0.45 V): with the bleeds replaced by large-area resistors (a diagnostic copy) the sigma
* was still 12.7 / 11.5, and with RL also of very large area (w=20) 5.8 / 7.7. This build (RL w=8 l=9.2,
* sink resistors w=8 l=4, degenerated L=0.5 bleeds): 6.9 / 10.4 mV, 3 sigma 31 mV at the trained
* codes against the 7.5 mV share of vref (the cells of 1ffe21b on the same samples, seeds 1-20:
* 6.9 / 10.4 mV; with mult's replica-unit loop and 0.5 kohm bleed resistors, 3d7d7cc: 5.5 / 9.6 mV,
* 3 sigma 28.8 mV). What is left is the units' input devices (W=0.75 L=0.15):
* with them 16 times larger in area (a diagnostic copy) 3.1 / 3.8 mV; their gate load on gp/gn
* sets the multipliers' input pole, so they stay. Bleeds of twice the area (W=9 L=1) and wide source
* and degeneration resistors moved nothing beyond the samples' spread; twice the sink resistance
* took the CMFB out of range at ss_hot (CM 49 mV off at all 0).
.subckt summer cp cn pp pn flp fln frp frn sump sumn c4 c3 c2 c1 c0 p4 p3 p2 p1 p0
+ fl4 fl3 fl2 fl1 fl0 fr4 fr3 fr2 fr1 fr0 vcas vcms vdd vss
Xc  cp  cn  sump sumn c4  c3  c2  c1  c0  vcas vdd vss mult
Xp  pp  pn  sump sumn p4  p3  p2  p1  p0  vcas vdd vss mult
Xfl flp fln sump sumn fl4 fl3 fl2 fl1 fl0 vcas vdd vss mult
Xfr frp frn sump sumn fr4 fr3 fr2 fr1 fr0 vcas vdd vss mult
* RL: res_high_po w=8 l=9.2, ~420 ohm (tt), the first cut's value in a larger area: its mismatch
* (body 2.06%/sqrt(w*l), heads 6.3%/sqrt(w)) times its fixed 0.45 V drop was the largest part of
* the node's offset (w=2 l=1.35: sigma ~2.1%, ~9 mV a side; now ~0.33%). Its value is set by the
* bandwidth and the cursor gain: 505 ohm gave 1.33 GHz at ss_hot on the first cut's node (below 1.4),
* 430 ohm 1.45 GHz. Summer bench, schematic: 1.78 GHz at ss_hot (1.93 with the w=2 body; the larger
* body's own capacitance and the multipliers' longer rows took the rest), cursor gain 0.60 / 0.55 /
* 0.61 at code 15 (tt / ss_hot / ff_cold). (VDD - vcms)/RL = ~1.03 mA a side at tt, ~1.31 mA at ff_cold.
XRLp vdd sump vss sky130_fd_pr__res_high_po w=8 l=9.2
XRLn vdd sumn vss sky130_fd_pr__res_high_po w=8 l=9.2
* sinks: nfet_01v8 W=16 L=0.5 (4 fingers), degenerated by ~210 ohm (res_high_po w=8 l=4: a large
* area for the node's offset, as RL) so that 0.04-1.3 mA maps to a ~0.7-1.45 V gate, inside the
* CMFB amplifier's output range; the range covers (VDD-vcms)/RL at ff_cold (~1.31 mA, all codes 0); rout >> RL
XKp sump vsk kp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=10.3 ps=15.5
XKn sumn vsk kn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=10.3 ps=15.5
XRKp kp vss vss sky130_fd_pr__res_high_po w=8 l=4
XRKn kn vss vss sky130_fd_pr__res_high_po w=8 l=4
* CM sense: 2 x ~50 kohm res_high_po (w=0.35 l=52); 100 kohm across the node is 200 x RL
XSp sump cms vss sky130_fd_pr__res_high_po w=0.35 l=52
XSn sumn cms vss sky130_fd_pr__res_high_po w=0.35 l=52
* CMFB amplifier: NMOS pair W=4 L=0.5 (gate cms vs vcms) with a ~29 kohm res_high_po tail
* (no bias pin: ~20 uA from ~0.6 V), pfet_01v8_lvt mirror W=2 L=0.5 (Vsg ~0.75 V, so the pair
* keeps ~0.5 V of Vds; the regular pfet needs ~1.3 V and pushed the pair into triode);
* out vsk rises when the CM rises.
XAa da cms at vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAb vsk vcms at vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRt at vss vss sky130_fd_pr__res_high_po w=0.35 l=30
XAc da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAd vsk da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* compensation: MIM 25x25 um (~1.3 pF) on vsk sets the loop's dominant pole (slow, ~MHz)
XCc vsk vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* wire loads (estimates, removed once drawn), from the floorplan sketch (architecture sect. 7, 9):
*   the four multipliers in two rows, c and fl above, p and fr below, each a row of its unit
*   columns (~80 x 28 um) with its stage cascodes at the end that faces the centre column; sump and
*   sumn run down that column on met3 (w=0.5, 4 um apart, nothing on met1/met2 under them but the
*   cascodes' stubs), 2 x 28 um of rows + 4 um between them, 20 um on to RL, sinks and the CMFB at
*   the lower end, and 40 um to the three slicers beside the block: 120 um a side.
*   Magic's sky130A figures (met3: 12.37 aF/um^2 area, 40.99 aF/um fringe a side, sidewall
*   74 aF/um over (spacing + 0.4 um); met2: 17.5 aF/um^2, 37.76 aF/um fringe):
*     trunk, met3 0.5 x 120 um: 0.74 fF area + 9.84 fF fringe (both edges counted) = 10.6 fF
*     stubs, met2 w=0.3: 4 multipliers x 6 um + 10 um to RL, sink and CM sense = 2.7 fF
*     via stacks met1-met3 (4 cascode groups, RL, sink, sense, 3 slicers) ~1 fF; crossings of the
*     other side's stubs under the trunk, <0.1 fF
*     -> 14.3 fF a side to ground, entered as 16 fF (rounded up for what the sketch leaves out)
*     sump-sumn: 74/(4 + 0.4) = 16.8 aF/um x 120 um = 2.0 fF (Cw_sumpn), which a differential
*     signal sees twice: 4 fF a side (a met2 pair at minimum space over 250 um, DR22, is ~42 fF)
*   Margin for what the drawing adds: with these loads doubled (32 fF a side, 4 fF between) the
*   summer bench deck gave 1.78 GHz at ss_hot on the first cut (1.95 GHz with them as drawn here;
*   schematic, a copy of the deck with the loads as parameters; not rerun on this build). This
*   build gives 1.78 GHz at ss_hot with the loads as here: the 1.4 GHz limit leaves a 21% bandwidth
*   loss to extraction.
*   The last 40 um (to the slicers) lies outside the drawn block: once the summer is extracted the
*   lane keeps ~3.5 fF a side to ground and ~0.7 fF between the two as its own wire load.
Cw_sump sump vss 16f
Cw_sumn sumn vss 16f
Cw_sumpn sump sumn 2f
.ends summer
