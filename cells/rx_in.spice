* rx_in: pseudo-differential input stage, the pad's line against vref, for this lane and each
* neighbour. Driven by the pad (rx_term, 50 ohm) and vref_gen; drives the cursor multiplier, the
* delay line and two neighbours' CR differentiators (cr_diff), over ~300 um of met2.
* Budget (architecture sect. 3, DR6): BW >= 2.5 GHz into those loads at every corner, <= 3 mA at
*   tt, output CM 1.30-1.50 V (target ~1.42), 0.3-0.6 V pp diff, <= 5% compression.
* Topology: two NMOS followers-with-load (line, ref) with split tails mirrored from vbn and a
*   res_high_po Rdeg between their sources; a MIM across Rdeg puts a zero on the output pole.
*   outp - outn = +G*(in - ref), G = RL/(Rdeg/2 + 1/gm) ~ 0.65 (282/(323 + ~100)).
*   The pad swings 0.58*VDD ('0') to VDD ('1'): at '0' the line-side source must stay above the
*   tail's ~0.35 V saturation, at '1' the line-side drain (~1.3 V) must stay above its source.
*   LVT input devices, wide for a low Vov, keep both: sources ~0.64 V at the mid-level (tt).
* Output CM = VDD - RL*Itail: Itail from vbn ((VDD - Vgs)/Rref in bias_gen) times the res_high_po
*   RL follows the resistor corner; the drop is 0.36-0.44 V, so the CM stays in 1.30-1.50 V.
*   A corner-flat tail current could not: VDD -5% with RL +19% and VDD +5% with RL -17% need
*   drops of <= 0.34 V and >= 0.47 V.
* benches/rx_in.sp (schematic; tt / ss_hot / ff_cold): BW 4.0 / 3.6 / 4.5 GHz, gain 0.66, CM 1.40 /
*   1.35 / 1.45 V, 2.84 / 2.14 / 3.72 mA, 0.50 V pp out, compression -1.0 / -2.6 / +0.3%.
.subckt rx_in in ref outp outn vbn vdd vss
* input pair: LVT, W=50 L=0.15 (10 fingers of 5 um): Vov ~0.15 V at 1.4 mA, so the sources sit
* high enough for the tails at pad '0'; 1/gm ~ 100 ohm, small next to Rdeg/2 (323 ohm).
* Junctions: nf=10 -> drain 5 inner strips, source 4 inner + 2 outer (0.29 um, 5 um fingers)
XM1 outn in sa vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=2.9 ps=14.1
XM2 outp ref sb vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=2.9 ps=14.1
* tails: bias convention (L=0.5, 50 uA per um of W): W=29 -> ~1.42 mA a side, 2.84 mA in all at tt
* (DR6 limit 3 mA). 4 fingers of 7.25 um.
XM3 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.5 nf=4 ad=4.2 as=6.3 pd=1.2 ps=16.1
XM4 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=29 l=0.5 nf=4 ad=4.2 as=6.3 pd=1.2 ps=16.1
* degeneration: res_high_po w=1.41 l=1.6 ~ 221 (head) + 425 (body) ~ 646 ohm between the sources;
* 646 ohm x 1.45 mA ~ 0.94 V of linear range against the pad's +/-0.375 V.
XRdeg sa sb vss sky130_fd_pr__res_high_po w=1.41 l=1.6
* zero: MIM w=l=6 (~75 fF): 1/(2*pi*646*75f) ~ 3.3 GHz, near the output pole (~2.1 GHz at ss_hot,
* RL 336 ohm into ~230 fF), so the zero lifts the band without more than 0.36 dB of peaking at any
* corner. With w=l=4.5 (~43 fF, zero ~5.7 GHz) the response lost 0.92 dB at 1 GHz at ss_hot and sat
* on a shelf just above -3 dB: 2.10 GHz as benches/rx_in.sp measures it (the lower of the first
* -3 dB crossing and the one-pole bandwidth that loses as much at 1 GHz), against 2.5; w=l=6 gave
* 2.83-4.00 GHz over the locked and crossed corners, gain 0.62-0.67 and current unchanged (rx_in
* bench, schematic, development runs).
XCdeg sa sb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* loads: 4 x res_high_po w=1.41 l=3.7 (~1.13 kohm each with its head) -> 282 ohm a side;
* 282 ohm x 1.42 mA ~ 0.40 V drop -> CM ~1.40 V at tt, centred in 1.30-1.50 V between ss_hot
* (VDD 1.71) and ff_cold (VDD 1.89); bias_gen's vcm replica uses the same unit at 1/4 current.
XRl1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl3 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl4 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl5 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl6 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl7 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.7
XRl8 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.7
* wire loads (estimates, removed once drawn): outp/outn ~300 um of met2 to the cursor multiplier,
* the delay line and both neighbours' cr_diff (~0.12 fF/um); in: ~30 um of met3 from the pad
Cw_outp outp vss 36f
Cw_outn outn vss 36f
Cw_in in vss 4f
.ends rx_in
