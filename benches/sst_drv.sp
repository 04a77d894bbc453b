* sst_drv: output resistance (both states), edges at the pads through ch_25mm, '0' levels, supply current
.include ../cells/sst_drv.spice
.include ../cells/rx_term.spice
.include ../channel/ch_25mm.spice
* Supplies: vddd = the driver under test (its current is measured), vddr = the receive side
* (terminations), vddx = the DC-test driver, vddy/vddz = the reference-load driver and its termination.
Vddd vddd 0 {vdd}
Vddr vddr 0 {vdd}
Vddx vddx 0 {vdd}
Vddy vddy 0 {vdd}
Vddz vddz 0 {vdd}

* --- DC test: din held by a DC source through 100 ohm, dout forced to two load points per state
Vdinx dinsx 0 0
Rdinx dinsx dinx 100
Xdc dinx doutx vddx 0 sst_drv
Voutx doutx 0 0.6

* --- transient: din from a PWL through 100 ohm (the output resistance of a small pre-driver),
* 40 ps 20-80% edges (66.7 ps 0-100%), 2 Gb/s. Pattern: 8 '1', 8 '0' (settled levels and the
* edges after long runs), 16 bits of 1100 (50% ones, 0.5 transitions a bit, as PRBS: 8-16 ns),
* 16 bits of 10 (the forwarded 1 GHz clock: 16-24 ns).
Vdin dins 0 pwl(0 {vdd} 4n {vdd} 4.0667n 0 8n 0 8.0667n {vdd} 9n {vdd} 9.0667n 0 10n 0 10.0667n {vdd}
+ 11n {vdd} 11.0667n 0 12n 0 12.0667n {vdd} 13n {vdd} 13.0667n 0 14n 0 14.0667n {vdd} 15n {vdd} 15.0667n 0
+ 16n 0 16.0667n {vdd} 16.5n {vdd} 16.5667n 0 17n 0 17.0667n {vdd} 17.5n {vdd} 17.5667n 0 18n 0 18.0667n {vdd}
+ 18.5n {vdd} 18.5667n 0 19n 0 19.0667n {vdd} 19.5n {vdd} 19.5667n 0 20n 0 20.0667n {vdd} 20.5n {vdd}
+ 20.5667n 0 21n 0 21.0667n {vdd} 21.5n {vdd} 21.5667n 0 22n 0 22.0667n {vdd} 22.5n {vdd} 22.5667n 0 23n 0
+ 23.0667n {vdd} 23.5n {vdd} 23.5667n 0)
Rdin dins din 100
Xdrv din tv vddd 0 sst_drv
* quiet neighbours and clock line: 50 ohm bench drivers holding '1' (VDD) at the TX end
Rql tl vddr 50
Rqr tr vddr 50
Rqc tc vddr 50
Xch tl tv tr tc pad_l pad_v pad_r pad_ck 0 ch_25mm
* reference load, the driver alone: a second driver (own supply vddy, own 100 ohm input) into its pad
* (200 fF of pad and ESD, as in the channel model) and the project's 50 ohm termination, no line
Rdin2 dins din2 100
Xref din2 tref vddy 0 sst_drv
Cpad_ref tref 0 200f
Xtref tref vddz 0 rx_term
* every line ends in the project's 50 ohm termination
Xtv pad_v vddr 0 rx_term
Xtl pad_l vddr 0 rx_term
Xtr pad_r vddr 0 rx_term
Xtc pad_ck vddr 0 rx_term

.csparam vddv={vdd}
.control
* Rout from two DC load points in each state: R = dV / dI (current into dout)
* pull-down ('0'): dout at 0.6 and 0.9 V, around the '0' level at the TX pad (~0.74 V)
alter vdinx dc = 0
dc voutx 0.6 0.9 0.3
let rout_pd_ohm = 0.3 / (i(voutx)[0] - i(voutx)[1])
print rout_pd_ohm
set rpd = "$&rout_pd_ohm"
* pull-up ('1'): dout at VDD-0.9 and VDD-0.6 V
alter vdinx dc = $&vddv
let v_a = vddv - 0.9
let v_b = vddv - 0.6
dc voutx $&v_a $&v_b 0.3
let rout_pu_ohm = 0.3 / (i(voutx)[0] - i(voutx)[1])
print rout_pu_ohm
* the one farther from 50 ohm
let rout_pd = $rpd
let d_pu = abs(rout_pu_ohm - 50)
let d_pd = abs(rout_pd - 50)
let rout_ohm = (d_pu gt d_pd) * rout_pu_ohm + (d_pu le d_pd) * rout_pd
print rout_ohm
alter vdinx dc = 0

* 0.5 ps step, 1 ps ceiling: with a 2 ps ceiling ngspice stopped at a PWL corner ("timestep too small")
* Cost at tt (schematic, hand run of signoff's deck, a shared 8-core machine at a load of 13-15):
* 13.0 CPU-s (12.4 at ff_cold). Against a reference run (reltol 1e-4, steps of at most 0.5 ps: 24.9
* CPU-s) this setting reads the edges within 0.014 ps and idd_clk_ma within 0.13 uA; a 5 ps ceiling
* (3.3 CPU-s) moved edge_ps by 0.061 ps, edge_ref_fall_ps by 0.27 ps and idd_clk_ma by 2.2 uA: kept
* as it is.
tran 0.5p 24n 0 1p
* levels: '1' at the end of the 8 '1's, '0' at the end of the 8 '0's (TX pad, then RX pad)
meas tran v1_tx_v find v(tv) at=3.95n
meas tran v0_tx_v find v(tv) at=7.95n
meas tran v1_pad_v find v(pad_v) at=3.95n
meas tran v0_pad_v find v(pad_v) at=8.1n
let s_tx = v1_tx_v - v0_tx_v
let s_rx = v1_pad_v - v0_pad_v
* 20-80% edges at the TX pad: the fall after eight '1's, the rise after eight '0's
meas tran tf80 when v(tv)=v0_tx_v+0.8*s_tx fall=1 td=4n
meas tran tf20 when v(tv)=v0_tx_v+0.2*s_tx fall=1 td=4n
meas tran tr20 when v(tv)=v0_tx_v+0.2*s_tx rise=1 td=8n
meas tran tr80 when v(tv)=v0_tx_v+0.8*s_tx rise=1 td=8n
let edge_fall_ps = (tf20 - tf80) * 1e12
let edge_rise_ps = (tr80 - tr20) * 1e12
let edge_ps = (edge_fall_ps + edge_rise_ps)/2 + abs(edge_fall_ps - edge_rise_ps)/2
print edge_fall_ps edge_rise_ps edge_ps
* the driver alone into the reference load (pad + 50 ohm): 20-80% of its settled swing
meas tran vr1 find v(tref) at=3.95n
meas tran vr0 find v(tref) at=7.95n
let s_ref = vr1 - vr0
meas tran ef80 when v(tref)=vr0+0.8*s_ref fall=1 td=4n
meas tran ef20 when v(tref)=vr0+0.2*s_ref fall=1 td=4n
meas tran er20 when v(tref)=vr0+0.2*s_ref rise=1 td=8n
meas tran er80 when v(tref)=vr0+0.8*s_ref rise=1 td=8n
let edge_ref_fall_ps = (ef20 - ef80) * 1e12
let edge_ref_rise_ps = (er80 - er20) * 1e12
print edge_ref_fall_ps edge_ref_rise_ps
* the same at the RX pad (after the channel's loss; information)
meas tran rf80 when v(pad_v)=v0_pad_v+0.8*s_rx fall=1 td=4n
meas tran rf20 when v(pad_v)=v0_pad_v+0.2*s_rx fall=1 td=4n
meas tran rr20 when v(pad_v)=v0_pad_v+0.2*s_rx rise=1 td=8n
meas tran rr80 when v(pad_v)=v0_pad_v+0.8*s_rx rise=1 td=8n
let edge_rx_fall_ps = (rf20 - rf80) * 1e12
let edge_rx_rise_ps = (rr80 - rr20) * 1e12
print edge_rx_fall_ps edge_rx_rise_ps
print v1_tx_v v0_tx_v v1_pad_v v0_pad_v
* supply current of the driver: 1100 window (as PRBS) and 1 GHz clock window, whole periods
meas tran idd_a avg i(vddd) from=8n to=16n
meas tran idd_ck_a avg i(vddd) from=16n to=24n
meas tran iterm_a avg i(vddr) from=8n to=16n
let idd_ma = -idd_a * 1e3
let idd_clk_ma = -idd_ck_a * 1e3
let iterm_ma = -iterm_a * 1e3
* energy a bit at 2 Gb/s of the driver's own supply
let e_drv_pj_per_bit = idd_ma * 1e-3 * vddv / 2e9 * 1e12
print idd_ma idd_clk_ma iterm_ma e_drv_pj_per_bit
.endc
.end
