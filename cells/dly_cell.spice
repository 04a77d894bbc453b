* dly_cell: one stage of the post-cursor delay line; a linear CML buffer whose load capacitance
* is trimmed by a 4-bit binary bank of MOS capacitors, so its delay rises monotonically with ld.
* Driven by rx_in (first cell) or the previous dly_cell; drives the next dly_cell, or the
* post-cursor multiplier's input pair (last cell of dly_line).
* Budget (architecture, sect. 3): dly_line = 8 cells, 1 UI +/-15 ps after trim, <= 4 mA in all
* (<= 0.5 mA a cell at ff_cold); in/out CM 1.30-1.50 V, 0.3-0.6 V pp diff, gain ~1 a cell.
*
* Derivations (tt; bias_gen's tails carry 50 uA per um of W at L=0.5 and track 1/Rpoly, so the
* drop I*RL below and the gain ratio RL/(Rs/2) hold at every corner):
* - CM:    Itail/2 = 3.8 um * 50 uA/um ~ 175 uA a side (simulated 173 uA); RL ~ 2.17 kohm
*          -> drop 0.375 V -> out CM ~ 1.42 V at tt (sim: 1.378 ss_hot, 1.469 ff_cold).
* - gain:  Av = gm*RL/(1 + gm*Rs/2) with gm ~ 1.2 mS: RL/(Rs/2 + 1/gm) ~ 2.17k/(1.24k + 0.9k) ~ 1.
*          Rs between the split tails carries only signal current (no headroom cost). The
*          signal current is Vod/(2*RL) ~ 0.3 of each half-tail at 0.45 V pp, set by the CM drop.
* - linearity (schematic, DC sweep of the 8-cell line, code 7, not in the committed bench):
*          compression at 0.45 V pp diff 3.8% tt, 3.0% ff_cold, 7.0% ss_hot. At ss_hot the
*          tails sit at Vds 0.45 V against Vdsat 0.39 V (pair Vth ~0.73 V with body effect) and
*          the sources swing ~+/-65 mV, so the tails leave saturation on the peaks.
*          Eight cells in series multiply any gain error by 8: 1% a cell is 8% on the line.
* - delay: tau ~ RL*C per cell, the line's delay ~ 8*tau. C at code 0 ~ 22 fF a side (next
*          pair's gate, drains, resistor, off MOS caps, wire); each LSB adds ~1.2 fF
*          (MOS cap 0.5x0.4 um in inversion ~1.6 fF minus its ~0.4 fF off state), ~20 ps on
*          the line at tt. 15 LSB add ~0.85x the fixed part, so code 15 ~ 1.8x code 0: enough
*          to cover the ss_hot/ff_cold spread of RL*C (~1.44x) with one code set a corner.
* - cap switch: the MOS cap's source/drain is driven by a static inverter of ld: ld=1 -> 0 V
*          under a gate at ~1.42 V (strong inversion, ~8 fF/um^2); ld=0 -> VDD (channel cut off,
*          depletion only, ~2 fF/um^2). outp's and outn's caps of a bit share one inverter
*          output, so the differential signal current cancels there and the inverter's
*          on-resistance is not in series with the signal.
.subckt dly_cell inp inn outp outn ld3 ld2 ld1 ld0 vbn vdd vss

* loads: res_high_po w=0.69 l=3.5 ~ 2.17 kohm with heads (sets the CM drop and the pole)
XRLp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=3.5
XRLn vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=3.5

* input pair: W=5 for gm ~ 1.2 mS at 175 uA (1/gm ~ 40% of the gain's denominator);
* L minimum for the least gate load on the previous cell
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration between the split tails: res_high_po w=0.69 l=4.2 ~ 2.5 kohm, sets gain ~1
XRs sp sn vss sky130_fd_pr__res_high_po w=0.69 l=4.2

* split tails: W=3.8 L=0.5 -> ~190 uA each at tt (bias convention 50 uA/um); two halves so that
* Rs carries no DC current; 8 cells ~ 2.8 mA at tt, ~ 3.6 mA at ff_cold (budget 4 mA)
XM3 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.5 ad=1.1 as=1.1 pd=8.18 ps=8.18
XM4 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.5 ad=1.1 as=1.1 pd=8.18 ps=8.18

* code inverters (static; drive only the CM share of the caps' current): minimum devices
XI0p ldb0 ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI0n ldb0 ld0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1p ldb1 ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1n ldb1 ld1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2p ldb2 ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2n ldb2 ld2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3p ldb3 ld3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3n ldb3 ld3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MOS capacitor bank (nfet_01v8, gate on the output, source/drain on ldb<k>): unit w=0.5 l=0.4
* (~1.2 fF switched, one LSB); bit k is 2^k matched units (m=) for a monotonic binary step
XC0p ldb0 outp ldb0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC0n ldb0 outn ldb0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1p ldb1 outp ldb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1n ldb1 outn ldb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2p ldb2 outp ldb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2n ldb2 outn ldb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC3p ldb3 outp ldb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC3n ldb3 outn ldb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads (estimates, removed once drawn): output to the next cell ~20 um of met1 (0.15 fF/um);
* ldb<k> ~15 um of met1 under the cap bank; tail nodes ~5 um
Cw_outp outp vss 3f
Cw_outn outn vss 3f
Cw_sp sp vss 0.75f
Cw_sn sn vss 0.75f
Cw_ldb0 ldb0 vss 2f
Cw_ldb1 ldb1 vss 2f
Cw_ldb2 ldb2 vss 2f
Cw_ldb3 ldb3 vss 2f
.ends dly_cell
