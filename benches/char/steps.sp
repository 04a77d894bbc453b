* steps: step responses at the summing node for the model's parameter file (s_c, s_p, s_xl, s_xr,
* s_fl, s_fr). Body of a deck that benches/model.sh completes in the run folder: the kit header and
* cells (from signoff), channel/ch_25mm.spice, benches/char/front_end.spice and the run's lines
* (.param c_code p_code fl_code fr_code ld_code t_code vr_code es_code, the step times tsv tsl tsr
* and tstop). Each run has its own folder; it writes steps.txt there (time, sump - sumn, and the
* three TX pads tv, tl, tr, whose delays from their sources the model uses for the skews).
* Circuit: benches/char/front_end.spice (victim TX through the SST driver, neighbours' 50 ohm
* bench sources, the 25 mm channel, terminations, three rx_in, two cr_diff, the delay line at
* ld_ref, the summer, the ladder and the three slicers' inputs as load). Slicers idle: ck held at
* VDD and ckb at 0, the state of the lane while ck is high (the even and error slicers evaluated
* and latched, the odd one in reset); no clock edge, so no kickback enters the responses.
* Stimulus: each source steps 0 -> VDD once with a 67 ps linear ramp (40 ps 20-80%, as the lane
* bench's sources); its 50% crossing, ts + 33.5 ps, is t = 0 of the response it makes. A step time
* past tstop is a source held at '0'.
* The script runs this body three times, each from its own DC operating point (a second
* transient in one session started from the last one's state, not from the new codes' DC point):
*   a: c = +15, p = fl = fr = 0: victim at 0.5 ns (s_c, read for 10 ns), left at 11 ns (s_xl,
*      5 ns), right at 16.5 ns (s_xr, 5 ns)
*   b: p = +15 alone: victim at 0.5 ns (s_p, 5 ns)
*   c: fl = fr = +15, c = p = 0: left at 0.5 ns (s_fl, 5 ns), right at 6 ns (s_fr, 5 ns)
* Each response is read before the next step starts; the script holds the 5 ns ones after 5 ns.
* Time step capped at 20 ps (the model samples every 5 ps by linear interpolation; ngspice's own
* error control takes shorter steps on the edges).
* Run time, runs a, b, c, CPU-s, one thread, schematic, tt / ss_hot / ff_cold:
*   24.3, 9.6, 12.3 / 22.7, 8.0, 11.9 / 31.5, 7.8, 15.9
* (this machine at a load of 8-10 on its 8 cores; the bench prints each run's as char_cpu_s_<run>).
.param tedge=67p
Vdata dsrc 0 PWL(0 0 {tsv} 0 {tsv+tedge} {vdd})
Vaggl asl 0 PWL(0 0 {tsl} 0 {tsl+tedge} {vdd})
Vaggr asr 0 PWL(0 0 {tsr} 0 {tsr+tedge} {vdd})
* slicer clocks: static levels (ck high, ckb low)
Vcks ck 0 {vdd}
Vckbs ckb 0 0

.options klu reltol=1e-3 abstol=1e-10 vntol=1e-5
.tran 1p {tstop} 0 20p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let ysum = v(sump) - v(sumn)
wrdata steps.txt ysum v(tv) v(tl) v(tr)
.endc
