* dly_line: the one-UI delay that feeds the post-cursor multiplier: eight dly_cell in series,
* all on the same load code ld[3:0] (trained by the delay search with the clock delay).
* Driven by rx_in (~250 ohm CML outputs, ~0.45 V pp diff at CM ~1.42 V); drives the post-cursor
* multiplier's input pair (~40 fF a side).
* Budget (architecture, sect. 3): input-to-output delay (differential zero crossings)
* 500 ps +/-15 ps after trim at every corner: code 0 <= 470 ps at ss_hot, code 15 >= 530 ps at
* ff_cold; <= 4 mA in all; CM 1.30-1.50 V; 0.3-0.6 V pp diff, gain ~1, linear.
* Why eight cells: a cascade of N equal poles of total delay T has a step whose 10-90% time is
* ~2.56*T/sqrt(N) (a gamma shape of spread sqrt(N)*tau): N=4 gives ~640 ps, N=8 ~450 ps by hand
* (the schematic, with rx_in's edge and the last cell's heavier load, gives 527 ps at tt code 7).
* More cells would cut the smear further, but each needs its own tail: 8 x ~0.35 mA fits 4 mA at
* ff_cold, where bias_gen's current is highest (~1.3x tt). The delayed UI pulse is therefore
* broad (schematic, tt, code 7: peak 0.75 of the input, 20% of its peak one UI after the peak);
* the model takes h_p from simulation, so the post tap is trained on that shape.
.subckt dly_line inp inn outp outn ld3 ld2 ld1 ld0 vbn vdd vss
X1 inp inn d1p d1n ld3 ld2 ld1 ld0 vbn vdd vss dly_cell
X2 d1p d1n d2p d2n ld3 ld2 ld1 ld0 vbn vdd vss dly_cell
X3 d2p d2n d3p d3n ld3 ld2 ld1 ld0 vbn vdd vss dly_cell
X4 d3p d3n d4p d4n ld3 ld2 ld1 ld0 vbn vdd vss dly_cell
X5 d4p d4n d5p d5n ld3 ld2 ld1 ld0 vbn vdd vss dly_cell
X6 d5p d5n d6p d6n ld3 ld2 ld1 ld0 vbn vdd vss dly_cell
X7 d6p d6n d7p d7n ld3 ld2 ld1 ld0 vbn vdd vss dly_cell
X8 d7p d7n outp outn ld3 ld2 ld1 ld0 vbn vdd vss dly_cell
* wire loads (estimates, removed once drawn): output to the post-cursor multiplier beside the
* line, ~50 um of met2 (0.15 fF/um); code and bias buses along the 8 cells, ~160 um of met1
Cw_outp outp vss 8f
Cw_outn outn vss 8f
Cw_ld3 ld3 vss 24f
Cw_ld2 ld2 vss 24f
Cw_ld1 ld1 vss 24f
Cw_ld0 ld0 vss 24f
Cw_vbn vbn vss 24f
.ends dly_line
