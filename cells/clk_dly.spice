* clk_dly: 5-bit clock delay, a chain of 24 identical CML stages, each loaded on both outputs by
* binary-weighted switched MOS capacitors selected by cd[4:0] (cd = 0: shortest delay).
* Driven by clk_rx (CML, ~0.4 V per side below VDD). Drives clk_buf (two nfet W=4 L=0.15 gates
* per side, ~12 fF, ~50 um of met1 away).
* Budget (architecture sect. 3; DR4, DR5): code 31 - code 0 >= 800 ps and every code step
* <= 26 ps at ff_cold; monotonic; 1 GHz passes at every code at ss_hot with a full swing;
* output CM ~1.3-1.5 V, >= 0.4 V pp diff; clk_rx + clk_dly <= 6 mA.
* Schematic, benches/clk_dly.sp (2p step, all 32 codes): range 801 / 979 / 1145 ps and largest
* step 25.98 / 32.1 / 38.9 ps at ff_cold / tt / ss_hot, monotonic; 4.6 mA at tt (6.0 at ff_cold).
*
* Why a long chain of small steps: 800 ps is 80% of the clock period, and the delay of an RC
* stage is linear in its load only while the stage settles within the half period; a stage that
* does not settle adds less delay per unit of load at long delays (steps shrink with the code).
* The two limits together leave 6 ps (0.75%) of non-linearity: 31 x 26 = 806 ps. So each stage
* stays nearly settled within the 500 ps half period at code 31 and adds ~33 ps of range at
* ff_cold; 24 stages give the range. Every stage carries the same load code, so the chain scales
* with the load like one stage.
*
* Switched load (one unit = nfet_01v8 W=0.42 L=0.35, ~1.2 fF in inversion, estimate): gate on the stage
* output, source/drain on a code net x<b> shared by all stages and both sides.
*   cd<b> = 1: x<b> = 0, the channel is inverted (output >= 1.4 V), the unit loads the output
*              with its full oxide capacitance.
*   cd<b> = 0: x<b> = VDD, the channel cannot form (output <= VDD), only overlap and a little
*              depletion capacitance remain (roughly a third, estimate).
* Bit b is 2^b units in parallel (m = 2^b), so the weights are exact. The two sides' units sit on
* the same x<b>: their currents are equal and opposite, so x<b> carries no clock signal and needs
* no bypass; the static inverters below hold it.
* Stage: pair W=4 L=0.15 (Vov ~0.1 V, fully switched by a 0.2 V input); tail W=4 L=0.5 (0.2 mA
* at 50 uA/um); loads res_high_po w=0.69 l=2.935 (~1.9 kohm with the head, ~0.35-0.4 V per side); l sets
* the range at ff_cold inside its narrow window (800 ps <= range <= ~801 ps for a 26 ps largest
* step with this curvature: steps run 25.4..26.0 ps).
* The last stage's loads hang from vl, one res_high_po (~0.9 kohm, heads dominate) below VDD that
* carries the constant tail current only: it moves the output CM from ~1.6 V to ~1.42 V for
* clk_buf without adding swing or a pole (both sides' signal currents cancel there).
* Stages 2..24 repeat stage 1 with renamed nets (a<k>p/a<k>n = output of stage k).
.subckt clk_dly inp inn outp outn cd4 cd3 cd2 cd1 cd0 vbn vdd vss

* ---- code inverters: x<b> = not cd<b>. Static; W sized to move x<b> (<= ~0.8 pF for bit 4)
* within a few ns of a code change (estimate: ~0.9 pF through ~2-3 kohm; the code-change
* transient, DR5, is not simulated here).
XMi4n x4 cd4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi4p x4 cd4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi3n x3 cd3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3p x3 cd3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n x2 cd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p x2 cd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1n x1 cd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p x1 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi0n x0 cd0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0p x0 cd0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- output CM shift for the last stage: w=0.69 l=0.8 ~ 0.5 k body + 0.4 k head at 0.2 mA
XRcm vdd vl vss sky130_fd_pr__res_high_po w=0.69 l=0.8

* ---- 24 stages (sizes above); wire loads: ~15 um of met1 from a stage to the next (~2 fF)
* stage 1
XR1p vdd a1p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR1n vdd a1n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM1a a1n inp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1b a1p inn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1t t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1p4 x4 a1p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1p3 x3 a1p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1p2 x2 a1p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1p1 x1 a1p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1p0 x0 a1p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1n4 x4 a1n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1n3 x3 a1n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1n2 x2 a1n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1n1 x1 a1n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1n0 x0 a1n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a1p a1p vss 2f
Cw_a1n a1n vss 2f
* stage 2
XR2p vdd a2p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR2n vdd a2n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM2a a2n a1p t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2b a2p a1n t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2t t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2p4 x4 a2p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2p3 x3 a2p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2p2 x2 a2p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2p1 x1 a2p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2p0 x0 a2p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2n4 x4 a2n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2n3 x3 a2n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2n2 x2 a2n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2n1 x1 a2n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2n0 x0 a2n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a2p a2p vss 2f
Cw_a2n a2n vss 2f
* stage 3
XR3p vdd a3p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR3n vdd a3n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM3a a3n a2p t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3b a3p a2n t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3t t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3p4 x4 a3p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3p3 x3 a3p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3p2 x2 a3p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3p1 x1 a3p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3p0 x0 a3p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3n4 x4 a3n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3n3 x3 a3n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3n2 x2 a3n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3n1 x1 a3n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3n0 x0 a3n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a3p a3p vss 2f
Cw_a3n a3n vss 2f
* stage 4
XR4p vdd a4p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR4n vdd a4n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM4a a4n a3p t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4b a4p a3n t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4t t4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC4p4 x4 a4p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4p3 x3 a4p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4p2 x2 a4p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4p1 x1 a4p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4p0 x0 a4p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4n4 x4 a4n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4n3 x3 a4n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4n2 x2 a4n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4n1 x1 a4n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4n0 x0 a4n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a4p a4p vss 2f
Cw_a4n a4n vss 2f
* stage 5
XR5p vdd a5p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR5n vdd a5n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM5a a5n a4p t5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5b a5p a4n t5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5t t5 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC5p4 x4 a5p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5p3 x3 a5p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5p2 x2 a5p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5p1 x1 a5p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5p0 x0 a5p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5n4 x4 a5n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5n3 x3 a5n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5n2 x2 a5n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5n1 x1 a5n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5n0 x0 a5n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a5p a5p vss 2f
Cw_a5n a5n vss 2f
* stage 6
XR6p vdd a6p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR6n vdd a6n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM6a a6n a5p t6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6b a6p a5n t6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6t t6 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC6p4 x4 a6p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6p3 x3 a6p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6p2 x2 a6p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6p1 x1 a6p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6p0 x0 a6p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6n4 x4 a6n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6n3 x3 a6n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6n2 x2 a6n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6n1 x1 a6n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6n0 x0 a6n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a6p a6p vss 2f
Cw_a6n a6n vss 2f
* stage 7
XR7p vdd a7p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR7n vdd a7n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM7a a7n a6p t7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7b a7p a6n t7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7t t7 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC7p4 x4 a7p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7p3 x3 a7p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7p2 x2 a7p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7p1 x1 a7p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7p0 x0 a7p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7n4 x4 a7n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7n3 x3 a7n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7n2 x2 a7n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7n1 x1 a7n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7n0 x0 a7n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a7p a7p vss 2f
Cw_a7n a7n vss 2f
* stage 8
XR8p vdd a8p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR8n vdd a8n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM8a a8n a7p t8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8b a8p a7n t8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8t t8 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC8p4 x4 a8p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8p3 x3 a8p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8p2 x2 a8p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8p1 x1 a8p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8p0 x0 a8p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8n4 x4 a8n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8n3 x3 a8n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8n2 x2 a8n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8n1 x1 a8n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8n0 x0 a8n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a8p a8p vss 2f
Cw_a8n a8n vss 2f
* stage 9
XR9p vdd a9p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR9n vdd a9n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM9a a9n a8p t9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9b a9p a8n t9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9t t9 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC9p4 x4 a9p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9p3 x3 a9p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9p2 x2 a9p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9p1 x1 a9p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9p0 x0 a9p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9n4 x4 a9n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9n3 x3 a9n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9n2 x2 a9n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9n1 x1 a9n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9n0 x0 a9n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a9p a9p vss 2f
Cw_a9n a9n vss 2f
* stage 10
XR10p vdd a10p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR10n vdd a10n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM10a a10n a9p t10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10b a10p a9n t10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10t t10 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC10p4 x4 a10p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10p3 x3 a10p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10p2 x2 a10p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10p1 x1 a10p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10p0 x0 a10p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10n4 x4 a10n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10n3 x3 a10n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10n2 x2 a10n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10n1 x1 a10n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10n0 x0 a10n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a10p a10p vss 2f
Cw_a10n a10n vss 2f
* stage 11
XR11p vdd a11p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR11n vdd a11n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM11a a11n a10p t11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11b a11p a10n t11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11t t11 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC11p4 x4 a11p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11p3 x3 a11p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11p2 x2 a11p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11p1 x1 a11p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11p0 x0 a11p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11n4 x4 a11n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11n3 x3 a11n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11n2 x2 a11n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11n1 x1 a11n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC11n0 x0 a11n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a11p a11p vss 2f
Cw_a11n a11n vss 2f
* stage 12
XR12p vdd a12p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR12n vdd a12n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM12a a12n a11p t12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12b a12p a11n t12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12t t12 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC12p4 x4 a12p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12p3 x3 a12p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12p2 x2 a12p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12p1 x1 a12p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12p0 x0 a12p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12n4 x4 a12n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12n3 x3 a12n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12n2 x2 a12n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12n1 x1 a12n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12n0 x0 a12n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a12p a12p vss 2f
Cw_a12n a12n vss 2f
* stage 13
XR13p vdd a13p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR13n vdd a13n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM13a a13n a12p t13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13b a13p a12n t13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13t t13 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC13p4 x4 a13p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13p3 x3 a13p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13p2 x2 a13p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13p1 x1 a13p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13p0 x0 a13p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13n4 x4 a13n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13n3 x3 a13n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13n2 x2 a13n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13n1 x1 a13n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13n0 x0 a13n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a13p a13p vss 2f
Cw_a13n a13n vss 2f
* stage 14
XR14p vdd a14p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR14n vdd a14n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM14a a14n a13p t14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14b a14p a13n t14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14t t14 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC14p4 x4 a14p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14p3 x3 a14p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14p2 x2 a14p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14p1 x1 a14p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14p0 x0 a14p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14n4 x4 a14n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14n3 x3 a14n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14n2 x2 a14n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14n1 x1 a14n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14n0 x0 a14n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a14p a14p vss 2f
Cw_a14n a14n vss 2f
* stage 15
XR15p vdd a15p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR15n vdd a15n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM15a a15n a14p t15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15b a15p a14n t15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15t t15 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC15p4 x4 a15p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC15p3 x3 a15p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC15p2 x2 a15p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC15p1 x1 a15p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC15p0 x0 a15p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC15n4 x4 a15n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC15n3 x3 a15n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC15n2 x2 a15n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC15n1 x1 a15n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC15n0 x0 a15n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a15p a15p vss 2f
Cw_a15n a15n vss 2f
* stage 16
XR16p vdd a16p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR16n vdd a16n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM16a a16n a15p t16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16b a16p a15n t16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16t t16 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC16p4 x4 a16p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC16p3 x3 a16p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC16p2 x2 a16p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC16p1 x1 a16p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC16p0 x0 a16p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC16n4 x4 a16n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC16n3 x3 a16n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC16n2 x2 a16n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC16n1 x1 a16n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC16n0 x0 a16n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a16p a16p vss 2f
Cw_a16n a16n vss 2f
* stage 17
XR17p vdd a17p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR17n vdd a17n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM17a a17n a16p t17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM17b a17p a16n t17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM17t t17 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC17p4 x4 a17p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC17p3 x3 a17p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC17p2 x2 a17p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC17p1 x1 a17p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC17p0 x0 a17p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC17n4 x4 a17n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC17n3 x3 a17n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC17n2 x2 a17n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC17n1 x1 a17n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC17n0 x0 a17n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a17p a17p vss 2f
Cw_a17n a17n vss 2f
* stage 18
XR18p vdd a18p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR18n vdd a18n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM18a a18n a17p t18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18b a18p a17n t18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18t t18 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC18p4 x4 a18p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC18p3 x3 a18p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC18p2 x2 a18p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC18p1 x1 a18p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC18p0 x0 a18p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC18n4 x4 a18n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC18n3 x3 a18n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC18n2 x2 a18n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC18n1 x1 a18n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC18n0 x0 a18n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a18p a18p vss 2f
Cw_a18n a18n vss 2f
* stage 19
XR19p vdd a19p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR19n vdd a19n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM19a a19n a18p t19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM19b a19p a18n t19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM19t t19 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC19p4 x4 a19p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC19p3 x3 a19p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC19p2 x2 a19p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC19p1 x1 a19p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC19p0 x0 a19p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC19n4 x4 a19n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC19n3 x3 a19n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC19n2 x2 a19n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC19n1 x1 a19n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC19n0 x0 a19n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a19p a19p vss 2f
Cw_a19n a19n vss 2f
* stage 20
XR20p vdd a20p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR20n vdd a20n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM20a a20n a19p t20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM20b a20p a19n t20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM20t t20 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC20p4 x4 a20p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC20p3 x3 a20p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC20p2 x2 a20p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC20p1 x1 a20p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC20p0 x0 a20p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC20n4 x4 a20n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC20n3 x3 a20n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC20n2 x2 a20n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC20n1 x1 a20n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC20n0 x0 a20n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a20p a20p vss 2f
Cw_a20n a20n vss 2f
* stage 21
XR21p vdd a21p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR21n vdd a21n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM21a a21n a20p t21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM21b a21p a20n t21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM21t t21 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC21p4 x4 a21p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21p3 x3 a21p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21p2 x2 a21p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21p1 x1 a21p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21p0 x0 a21p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21n4 x4 a21n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21n3 x3 a21n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21n2 x2 a21n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21n1 x1 a21n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21n0 x0 a21n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a21p a21p vss 2f
Cw_a21n a21n vss 2f
* stage 22
XR22p vdd a22p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR22n vdd a22n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM22a a22n a21p t22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22b a22p a21n t22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22t t22 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC22p4 x4 a22p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22p3 x3 a22p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22p2 x2 a22p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22p1 x1 a22p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22p0 x0 a22p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22n4 x4 a22n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22n3 x3 a22n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22n2 x2 a22n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22n1 x1 a22n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22n0 x0 a22n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a22p a22p vss 2f
Cw_a22n a22n vss 2f
* stage 23
XR23p vdd a23p vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR23n vdd a23n vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM23a a23n a22p t23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM23b a23p a22n t23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM23t t23 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC23p4 x4 a23p x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23p3 x3 a23p x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23p2 x2 a23p x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23p1 x1 a23p x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23p0 x0 a23p x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23n4 x4 a23n x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23n3 x3 a23n x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23n2 x2 a23n x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23n1 x1 a23n x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23n0 x0 a23n x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_a23p a23p vss 2f
Cw_a23n a23n vss 2f
* stage 24
XR24p vl outp vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XR24n vl outn vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XM24a outn a23p t24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM24b outp a23n t24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM24t t24 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC24p4 x4 outp x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24p3 x3 outp x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24p2 x2 outp x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24p1 x1 outp x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24p0 x0 outp x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24n4 x4 outn x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24n3 x3 outn x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24n2 x2 outn x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24n1 x1 outn x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24n0 x0 outn x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- wire loads (estimates, removed once drawn)
* code nets along the 24 stages: ~360 um of met2 (~0.1 fF/um)
Cw_x4 x4 vss 36f
Cw_x3 x3 vss 36f
Cw_x2 x2 vss 36f
Cw_x1 x1 vss 36f
Cw_x0 x0 vss 36f
* outputs to clk_buf: ~50 um of met1 (~0.15 fF/um)
Cw_outp outp vss 8f
Cw_outn outn vss 8f
.ends clk_dly
