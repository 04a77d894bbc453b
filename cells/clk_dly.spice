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
* The stage is one unit subcircuit (clk_dly_stage, below), instanced 24 times by hand, one line a
* stage: a<k>p/a<k>n is the output of stage k.
* Junction areas: diffusion 0.29 um beyond the gate, ad=as=0.29*W, pd=ps=2*(W+0.29) (fingered
* devices: shared inner diffusions).

* ---- the unit: one CML stage with its switched loads
* Stage: pair W=4 L=0.15 (Vov ~0.1 V, fully switched by a 0.2 V input); tail W=4 L=0.5 (0.2 mA
* at 50 uA/um); loads res_high_po w=0.69 l=2.935 (~1.9 kohm with the head, ~0.35-0.4 V per side),
* hung from `top` (VDD, or vl for the last stage); l sets the range at ff_cold inside its narrow
* window (800 ps <= range <= ~801 ps for a 26 ps largest step with this curvature: steps run
* 25.4..26.0 ps).
* Switched load (one unit = nfet_01v8 W=0.42 L=0.35, ~1.2 fF in inversion, estimate): gate on the
* stage output, source/drain on a code net x<b> shared by all stages and both sides.
*   cd<b> = 1: x<b> = 0, the channel is inverted (output >= 1.4 V), the unit loads the output
*              with its full oxide capacitance.
*   cd<b> = 0: x<b> = VDD, the channel cannot form (output <= VDD), only overlap and a little
*              depletion capacitance remain (roughly a third, estimate).
* Bit b is 2^b units in parallel (m = 2^b, one shared layout row), so the weights are exact. The
* two sides' units sit on the same x<b>: their currents are equal and opposite, so x<b> carries
* no clock signal and needs no bypass; the static inverters in clk_dly hold it.
* Wire load: ~15 um of met1 from the stage's output to the next stage (~2 fF a side).
.subckt clk_dly_stage inp inn outp outn top x4 x3 x2 x1 x0 vbn vss
XRp top outp vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XRn top outn vss sky130_fd_pr__res_high_po w=0.69 l=2.935
XMa outn inp t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb outp inn t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt t vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switched loads on outp, bits 4..0
XCp4 x4 outp x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp3 x3 outp x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp2 x2 outp x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp1 x1 outp x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp0 x0 outp x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switched loads on outn, bits 4..0
XCn4 x4 outn x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn3 x3 outn x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn2 x2 outn x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn1 x1 outn x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn0 x0 outn x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire to the next stage (estimate, removed once drawn)
Cw_outp outp vss 2f
Cw_outn outn vss 2f
.ends clk_dly_stage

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

* ---- output CM shift for the last stage: its loads hang from vl, one res_high_po (w=0.69 l=0.8
* ~ 0.5 k body + 0.4 k head) below VDD that carries the constant 0.2 mA tail current only: it
* moves the output CM from ~1.6 V to ~1.42 V for clk_buf without adding swing or a pole (both
* sides' signal currents cancel there)
XRcm vdd vl vss sky130_fd_pr__res_high_po w=0.69 l=0.8

* ---- 24 stages: input, output, load top, code nets, bias
Xs1 inp inn a1p a1n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs2 a1p a1n a2p a2n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs3 a2p a2n a3p a3n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs4 a3p a3n a4p a4n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs5 a4p a4n a5p a5n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs6 a5p a5n a6p a6n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs7 a6p a6n a7p a7n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs8 a7p a7n a8p a8n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs9 a8p a8n a9p a9n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs10 a9p a9n a10p a10n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs11 a10p a10n a11p a11n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs12 a11p a11n a12p a12n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs13 a12p a12n a13p a13n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs14 a13p a13n a14p a14n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs15 a14p a14n a15p a15n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs16 a15p a15n a16p a16n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs17 a16p a16n a17p a17n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs18 a17p a17n a18p a18n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs19 a18p a18n a19p a19n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs20 a19p a19n a20p a20n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs21 a20p a20n a21p a21n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs22 a21p a21n a22p a22n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs23 a22p a22n a23p a23n vdd x4 x3 x2 x1 x0 vbn vss clk_dly_stage
Xs24 a23p a23n outp outn vl x4 x3 x2 x1 x0 vbn vss clk_dly_stage

* ---- wire loads (estimates, removed once drawn)
* code nets along the 24 stages: ~360 um of met2 (~0.1 fF/um)
Cw_x4 x4 vss 36f
Cw_x3 x3 vss 36f
Cw_x2 x2 vss 36f
Cw_x1 x1 vss 36f
Cw_x0 x0 vss 36f
* outputs to clk_buf: ~50 um of met1 (~0.15 fF/um, 8 fF), of which the last stage carries 2 fF
Cw_outp outp vss 6f
Cw_outn outn vss 6f
.ends clk_dly
