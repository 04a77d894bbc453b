* prbs: one transistor front-end transient of a short PRBS7 pattern, against which the model's
* prediction from its own responses is checked (front_end_fit_pct, tools/fe_fit).
* Body of a deck that benches/model.sh completes in the run folder: the kit header and cells, the
* channel, benches/char/front_end.spice, the run's code parameters (c, p, fl, fr all non-zero,
* ld = ld_ref) and sources.spice (tools/prbs_pwl: the victim's PRBS7 at phase 0 and the
* neighbours' at other phases, 40 ps 20-80% edges, each '0' until its first bit).
* Slicers idle as in the step runs (ck = VDD, ckb = 0): this check is of the responses and of the
* model's superposition of them (the front end's linearity, rise against fall, the code tables);
* the clocked slicers' kickback (~2 mV differential, benches/slicer.sp) is in the transistor lane
* against which the lane bench compares the model's eye (model_agreement).
* Output: prbs.txt (time, v(sump) - v(sumn)).
* Run time (16 bits, 8.5 ns), CPU-s, one thread, schematic, tt / ss_hot / ff_cold:
*   24.3 / 24.7 / 31.0
* (this machine at a load of 8-10 on its 8 cores; the bench prints each run's as char_cpu_s_<run>).
* Time step: the default truncation tolerance and a 20 ps cap, unlike the step runs (steps.sp,
* trtol 1): a PRBS has an edge every UI, and trtol 1 doubled this run (77.8 CPU-s against 35-40 at
* tt, a load of ~12) for a check whose bound (10%) is far above the transients' own error
* (front_end_fit_pct 3.43 at tt; 3.53 with this run and the step runs at reltol 1e-4 and a 10 ps
* cap). Only the two nodes of ysum are kept (save): the same run, bit for bit.
Vcks ck 0 {vdd}
Vckbs ckb 0 0
.options klu reltol=1e-3 abstol=1e-10 vntol=1e-5
.tran 1p {tstop} 0 20p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(sump) v(sumn)
run
let ysum = v(sump) - v(sumn)
wrdata prbs.txt ysum
.endc
