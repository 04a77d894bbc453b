* TX die at the LOW resistor limit, for a netlist at the HIGH limit (corner lot_rx_high: the RX die
* high). Bench-side, not a cell: the project's sst_drv (its res_high_po legs at the high limit) in
* parallel with a second sst_drv behind a series kit resistor, so that the pair's output resistance
* is the driver's at the low limit (benches/mixed_lots/tx_rout.sh checks both legs against sst_drv
* at lot_rx_low): Rh || (Rh + Rt) = Rl, Rt = Rh Rl / (Rh - Rl) - Rh. Both drivers take din (the
* pre-driver sees twice the ~40 fF: ~4 ps more behind its 100 ohm); the second driver's output
* stage adds its capacitance behind Rt. The trim is res_high_po, at the high limit too.
.subckt tx_drv din dout vdd vss
Xd1 din dout vdd vss sst_drv
* the second driver's own input branch, ~115 ohm at the high limit (estimated from the kit's head and
* sheet figures; ~5 ps with its ~40 fF of input):
* with the two drivers' inputs on one node, the lane bench's TX delay deck stopped at lot_rx_high
* ("timestep too small", node ckin, the clock driver's input held at 0 through 100 ohm); with it the
* victim's TX delay is 191.8 / 189.9 ps (rise / fall) against 190.8 / 188.6 ps before the stop
XRi din din2 vss sky130_fd_pr__res_high_po w=5.73 l=0.5
Xd2 din2 x vdd vss sst_drv
* series trim of the second driver: 2 bodies w=5.73 in parallel (~5 mA share of the '0' current);
* l=2.57 for Rt ~ 123 ohm at the high limit (Rh 56.5, Rl 43.0). tx_rout (schematic): 43.05 / 42.03
* ohm pull-down / pull-up at lot_rx_high, against sst_drv's 42.99 / 44.66 at lot_rx_low (the
* pull-up 2.6 ohm under: its PMOS share does not follow the resistor corner)
XRt x dout vss sky130_fd_pr__res_high_po w=5.73 l=2.57 m=2
.ends tx_drv
* the neighbours' bench drivers (50 ohm at the typical corner) scaled as the SST driver's pull-down
.param tx_nb_ohm = 43.0
