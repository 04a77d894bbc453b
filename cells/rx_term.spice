* rx_term: 50 ohm on-die termination of a single-ended die-to-die pad to the lane supply.
* Driven by the package trace (data or forwarded clock); loads the pad with rx_in or clk_rx.
* Budget (architecture sect. 3, DR10): 50 ohm nominal with the poly heads counted; spread is the
*   kit's own, -18/+21% (res_high_po body x1.19 at ss_hot, x0.82 at ff_cold; heads +/-12.5%).
* Sizing: six parallel res_high_po bodies, w=5.73 (widest kit body, so the head is a small share):
*   one body = head 345.8/(w+0.156) ~ 59 ohm + body 325*(l+0.247)/w ~ 240 ohm at l=4.01 -> ~300 ohm;
*   six in parallel -> 50 ohm (head ~20% of it). Heads have no temperature coefficient, bodies do.
*   Width 34 um in all keeps the peak '0' current (~15 mA) under 0.45 mA per um of poly.
*   benches/rx_term.sp (schematic): 49.9 ohm tt, 59.4 ss_hot (+19%), 41.9 ff_cold (-16%).
.subckt rx_term pad vdd vss
XR1 vdd pad vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XR2 vdd pad vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XR3 vdd pad vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XR4 vdd pad vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XR5 vdd pad vss sky130_fd_pr__res_high_po w=5.73 l=4.01
XR6 vdd pad vss sky130_fd_pr__res_high_po w=5.73 l=4.01
* wire load (estimate): pad bump to the resistor bank, ~40 um of met3 (~0.12 fF/um)
Cw_pad pad vss 5f
.ends rx_term
