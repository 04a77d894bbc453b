* gwafir lane: PRBS7 at 2 Gb/s through the SST driver, the coupled 25 mm package channel and the pads
* into the transistor lane (cells/lane.spice), both neighbours switching, forwarded 1 GHz clock.
* This deck is the body of the `lane` bench: benches/lane.sh writes, in the run folder, the kit header
* and the cells (from signoff), sources.spice (the PRBS7 and clock PWL sources, from build/tools/prbs_pwl,
* the neighbours' timed so that their edges leave the TX pads with the victim's, then skewed by the
* model's worst skew) and dut.spice (the lane instance on the codes that the logic trained on the
* model at this corner, codes.txt), then includes this file.
* Sources: every bit stream is a PWL voltage with real edges (40 ps 20-80%) behind a real source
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
* transient. KLU and reltol 2e-3 with steps of at most 20 ps; only the nodes that the measurements
* read are kept. The run folder gets the waveforms that the project's measurement programs read,
* and ngspice.log the run's counts (rusage: time points, iterations, load and solve time).
* Where the CPU goes (tt, schematic, this deck on the model's codes, a shared 8-core machine at a
* load of ~11): 25-35 s of netlist expansion and parsing, then ~11,200 time points (9,626
* accepted) and ~41,500 Newton iterations, three quarters of the transient's time in evaluating the
* devices. The ~685 source breakpoints (every PWL and PULSE corner) each restart the step at a tenth
* of the last one: 1,630 accepted steps are under 2 ps. Tried and not adopted, each on the same
* codes against this deck's summing node (sump - sumn, 10-73.5 ns): device bypass (bypass=1, 22%
* less CPU, moved it 5.2 mV at most, 1.25 mV rms), steps of at most 50 ps (4% fewer steps, moved it
* 5.8 mV at most, 0.59 mV rms), no cap at all (ngspice then caps the step at tstep, 2 ps: slower),
* a looser trtol (moved it 3.2 mV), and noopiter (the operating point never converges by plain
* Newton iteration here; going straight to gmin stepping gave an identical waveform at tt and
* ff_cold but saves only ~100 iterations of ~42,000, and in the characterisation decks it moved
* the operating point by up to 1 uV at ss_hot, which was enough to change the trained codes).
.options klu reltol=2e-3 abstol=1e-10 vntol=1e-5
.save v(pad_v) v(sump) v(sumn) v(vref_lane) v(xlane.ck250) v(xlane.ck) v(xlane.ckb) v(tv) v(tl) v(tr) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
+ v(e0) v(e1) v(e2) v(e3) i(Vtx) i(Vrx) i(Vck)
.tran 2p {tstop} 0 20p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata lane.wave v(pad_v) v(sump) v(sumn) v(vref_lane) v(xlane.ck250) v(xlane.ck) v(xlane.ckb) v(tv) v(tl) v(tr) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(e0) v(e1) v(e2) v(e3) i(Vtx) i(Vrx) i(Vck)
rusage all
.endc
