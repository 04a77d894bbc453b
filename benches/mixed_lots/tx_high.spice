* TX die at the HIGH resistor limit, for a netlist at the LOW limit (corner lot_rx_low: the RX die
* low). Bench-side, not a cell: the project's sst_drv (its res_high_po legs at the low limit) with a
* series kit resistor at its output that adds what the low limit took off its pull-down leg, so that
* its output resistance is the driver's at the high limit (benches/mixed_lots/tx_rout.sh checks both
* legs against sst_drv at lot_rx_high). The trim is res_high_po like the legs, so it is at the low
* limit too; its size is set for that corner only.
.subckt tx_drv din dout vdd vss
Xd din x vdd vss sst_drv
* series trim: 8 bodies w=5.73 (the legs' width) in parallel, ~18 mA peak well under 0.4 mA/um;
* l=0.94 adds the 13.5 ohm that the pull-down leg loses from the high to the low limit. tx_rout
* (schematic): 56.57 / 57.62 ohm pull-down / pull-up at lot_rx_low, against sst_drv's 56.54 / 55.05
* at lot_rx_high (the pull-up 2.6 ohm over: its PMOS share does not follow the resistor corner)
XRt x dout vss sky130_fd_pr__res_high_po w=5.73 l=0.94 m=8
.ends tx_drv
* the neighbours' bench drivers (50 ohm at the typical corner) scaled as the SST driver's pull-down
.param tx_nb_ohm = 56.6
