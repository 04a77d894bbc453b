* clk_rx: forwarded-clock receiver, a two-stage CML limiter that slices the clock pad against
* the pad's own mean (DR3), so a vref or level error cannot skew the duty.
* Driven by the clock pad (1 GHz, near-sinusoidal after the 25 mm trace: ~0.5-0.6 V pp about
* ~0.79 VDD, 50 ohm rx_term to VDD and ~200 fF of pad/ESD). Drives clk_dly's first stage
* (nfet pair W=4 L=0.15 per side, ~50 um of met1 away).
* Budget (architecture sect. 2, 3; DR3): duty error <= 3%; output limited (square) at every
* corner; output levels equal to clk_dly's inner stages (VDD high, ~0.4 V per side below).
* Current: ~0.5 mA at tt (stage 1 0.3 mA, stage 2 0.2 mA), part of clk_rx + clk_dly <= 6 mA.
*
* Self reference: ref = pad through a res_high_po / MIM low-pass.
*   R = w=0.69 l=60: 325 ohm/sq x 87 sq + one head ~0.4 k ~ 28.7 kohm (x1.2 at ss_hot)
*   C = MIM 30 x 30 um ~ 1.8 pF  ->  tau ~ 52 ns, corner at ~3 MHz.
*   The 1 GHz ripple left on ref is 0.28 V / (2 pi 1 GHz tau) ~ 0.9 mV, in quadrature with the
*   pad, so it moves both crossings the same way (a delay of < 1 ps, no duty change).
*   Settles in 5 tau ~ 0.26 us after the clock starts (before the controller's first sweep).
*   The pair's gate kickback onto ref (~1 fF x 0.4 V) is ~0.2 mV on 1.8 pF.
.subckt clk_rx in outp outn vbn vdd vss

* ---- self reference
XRf in ref vss sky130_fd_pr__res_high_po w=0.69 l=60
XCf ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- stage 1: pad against ref. 0.3 mA tail (W=6 L=0.5, 50 uA/um); input CM 1.35-1.49 V leaves
* the tail ~0.6 V of drain. Pair W=4 L=0.15: Vov ~0.1 V, gain gm*R ~4 from the single-ended pad
* swing to the differential output; input capacitance ~7 fF on the pad.
XM1 n1n in  t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 n1p ref t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* loads: res_high_po w=0.69 l=2.4 ~ 1.5 kohm with its head -> 0.45 V per side at 0.3 mA
XR1p vdd n1p vss sky130_fd_pr__res_high_po w=0.69 l=2.4
XR1n vdd n1n vss sky130_fd_pr__res_high_po w=0.69 l=2.4

* ---- stage 2: limiter, the same stage as clk_dly's (0.2 mA, ~1.85 kohm, ~0.4 V per side), so
* clk_dly's first stage sees the levels and edges of its own inner stages.
XM3 outn n1p t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 outp n1n t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2p vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=3
XR2n vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=3

* ---- wire loads (estimates, removed once drawn)
* pad bump to the pair and the filter: ~40 um of met3 (~0.12 fF/um)
Cw_in in vss 5f
* stage 1 to stage 2: ~15 um of met1 (~0.15 fF/um)
Cw_n1p n1p vss 2f
Cw_n1n n1n vss 2f
* outputs to clk_dly's first stage: ~50 um of met1 (~0.15 fF/um)
Cw_outp outp vss 8f
Cw_outn outn vss 8f
.ends clk_rx
