* gwafir lane: PRBS7 at 2 Gb/s through the SST driver, the coupled 25 mm package channel and the pads
* into the transistor lane (cells/lane.spice), both neighbours switching, forwarded 1 GHz clock.
* This deck is the body of the `lane` bench: benches/lane.sh writes, in the run folder, the kit header
* and the cells (from signoff), sources.spice (the PRBS7 and clock sources, from build/tools/prbs_pwl,
* the neighbours' timed so that their edges leave the TX pads with the victim's, then skewed by the
* model's worst skew) and dut.spice (the lane instance on the codes that the logic trained on the
* model at this corner, codes.txt), then includes this file.
* Sources: every bit stream is a piecewise-linear voltage (a B source, V = pwl(time, ...)) with real
* edges (40 ps 20-80%) behind a real source
* impedance: the victim's data and the clock through the project's SST driver (50 ohm, on vdd_tx and
* vdd_ck), each neighbour through 50 ohm (bench drivers of the neighbouring lanes, as the specification
* says). Every line ends in its own 50 ohm termination inside the lane.

* --- supplies: vdd_tx (data driver), vdd_rx (receiver), vdd_ck (clock driver and clock path),
* vdd_nb (the neighbours' terminations and stages, not counted)
Vtx vdd_tx 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vck vdd_ck 0 {vdd}
Vnb vdd_nb 0 {vdd}

* --- TX: the victim's data and the forwarded clock through SST drivers; CMOS-level inputs fed by the
* PWL sources (sources.spice) through 100 ohm, the output resistance of a small pre-driver
Rdin dsrc din 100
Xdrv_v din tv vdd_tx 0 sst_drv
Rckin cksrc ckin 100
Xdrv_ck ckin tc vdd_ck 0 sst_drv
* neighbours: 50 ohm bench drivers swinging 0..VDD (an SST driver's open-circuit levels)
Rsl asl tl 50
Rsr asr tr 50

* --- the channel: three coupled microstrips and the matched clock trace, 25 mm, pads at both ends
Xch tl tv tr tc pad_l pad_v pad_r pad_ck 0 ch_25mm

* --- reset: released after the clock path has started (a bench source through 1 kohm, real edge)
Vrst rsrc 0 PWL(0 0 {trst} 0 {trst+100p} {vdd})
Rrst rsrc rstb 1k

* --- the clock receiver's self-reference (cells/clk_rx.spice: the pad through a 52 ns low-pass)
* starts at the clock pad's mean, (VDD + '0')/2 = 0.795 VDD with the '0' of 0.59 VDD that the
* driver, line and termination give (benches/sst_drv.sp), as it is once the forwarded clock has run
* for a few microseconds; the bench's 80 ns could not settle it from the DC point of a stopped clock
.ic v(xlane.xckrx.ref)={0.795*vdd}

* --- analysis: a DC operating point first (so references and decaps start settled), then the
* transient. KLU and reltol 2e-3 with steps of at most 15 ps, device bypass on; only the nodes that
* the measurements read are kept. The run folder gets the waveforms that the project's measurement
* programs read, and ngspice.log the run's counts (rusage: time points, iterations, load and solve
* time). The bench's sources are B sources (benches/lane.sh), so their ~685 corners set no
* breakpoints: at each breakpoint ngspice cut the step to a tenth and restarted at first order.
* How these settings were chosen (tt, schematic, this deck on the model's codes of a lane run of
* 0e3483f, c +13 p -1 fl +7 fr +15 ld 2 cd 6 ft 0; hand runs, one thread each, machine load 6-14;
* CPU-s of the transient): every setting is judged against a reference run with reltol 5e-4 and
* steps of at most 10 ps (18,084 time points, 1,165 CPU-s), on the summing node at the data
* slicers' 127 sampling instants and on the bench's figures. The reference itself is within 0.17 mV
* rms (0.52 mV at most) at the samples and 1.25 ps on the clock edges of a run with reltol 2e-4 and
* steps of at most 5 ps (25,860 time points, 1,786 CPU-s; there eye 187.05, margin 92.31 mV, phase
* 238.5 ps), so it stands for the converged answer:
*   setting                         CPU-s  points  at the samples rms/max  eye     margin  phase
*   reference                       1,165  18,084  -                       187.22  92.23   239.4
*   PWL/PULSE sources, no bypass      880  11,174  0.87 / 2.29 mV          186.95  90.90   244.0
*   device bypass                     690  11,169  0.98 / 2.81 mV          186.09  90.87   241.3
*   B sources                         708   7,716  1.27 / 2.79 mV          186.44  90.10   245.4
*   B sources and bypass              530   7,693  1.27 / 3.39 mV          187.13  90.95   244.4
*   B sources, bypass, 15 ps (kept)   515   8,240  0.96 / 2.73 mV          187.90  90.89   240.2
*   B sources, bypass, reltol 1.5e-3  542   8,957  1.05 / 2.86 mV          187.43  87.43   244.7
*   B sources, bypass, 50 ps cap      479   7,445  2.29 / 6.43 mV          187.03  83.12   254.8
* (eye height and margin in mV, the even slicers' sampling phase in ps in the fold.) The kept
* setting is about as near the reference as the settings before it on the summing node (at the
* samples 0.96 against 0.87 mV rms, at most 2.73 against 2.29 mV; the margin -1.34 against -1.33 mV,
* the eye +0.68 against -0.27 mV) and nearer on the clock (the sampling phase +0.8 against +4.6 ps,
* the clock edges at most 2.7 against 6.6 ps apart), for 42% less CPU. The clock path's delay is
* what the step cap sets (a 50 ps cap moved the sampling phase 15 ps and the margin 9 mV), and the
* margin, the least of 127 samples, moves by +/-3 mV with the settings (reltol 1.5e-3 read 87.4 mV):
* that is its own numerical spread. Tried before and not adopted: a looser trtol (moved the summing
* node 3.2 mV), noopiter (the operating point never converges by plain Newton iteration here).
* Netlist expansion and parsing take 25-35 s more.
* The code steps after the compared bits (DR29, benches/lane.sh) run on the same settings, which
* their figures need as much as the compared bits' do (decisions at the samples, the summing node's
* CM to mV). Their code pins' PWL sources add ~20 breakpoints after 76 ns, none before. They take
* the transient from 76 to 160 ns: 1,365 CPU-s of transient at tt with mult_bit's ordered switches
* (17,444 time points; by hand on the codes of the lane bench of b7f3caf), against 583 CPU-s for
* the 76 ns before the steps (lane bench of 8406bf3), so ~780 CPU-s (13 CPU-minutes) more.
* rshunt: 1 Gohm from every node to ground (<= 1.9 nA a node). At ff_cold on its trained codes
* (c +13, p -1, fl +14, fr +15, ld 4, cd 16, ft 0) plain Newton iteration, gmin stepping and source
* stepping all fail and ngspice falls back to its transient operating point: ~1,530 CPU-s of it
* without the shunts, ~120 with them (signoff sim, schematic with the kit cells as laid out); on those
* codes the lane read 0 / 0 bit errors, eye 221.71 / 220.13 mV and margin 93.75 / 93.03 mV without /
* with them, within the margin's own spread above. At tt the operating point still converges by gmin
* stepping.
.options klu reltol=2e-3 abstol=1e-10 vntol=1e-5 bypass=1 rshunt=1e9
.save v(pad_v) v(sump) v(sumn) v(vref_lane) v(xlane.ck250) v(xlane.ck) v(xlane.ckb) v(tv) v(tl) v(tr) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
+ v(e0) v(e1) v(e2) v(e3) i(Vtx) i(Vrx) i(Vck)
.tran 2p {tstop} 0 15p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata lane.wave v(pad_v) v(sump) v(sumn) v(vref_lane) v(xlane.ck250) v(xlane.ck) v(xlane.ckb) v(tv) v(tl) v(tr) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(e0) v(e1) v(e2) v(e3) i(Vtx) i(Vrx) i(Vck)
rusage all
.endc
