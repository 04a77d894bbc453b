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
* transient in one session, after an alter of a code, started from the last one's state, not from
* the new codes' DC point; alterparam and reset re-load the circuit and give a fresh one):
*   a: c = +15, p = fl = fr = 0: victim at 0.5 ns (s_c, read for 10 ns), left at 11 ns (s_xl,
*      5 ns), right at 16.5 ns (s_xr, 5 ns)
*   b: p = +15 alone: victim at 0.5 ns (s_p, 5 ns)
*   c: fl = fr = +15, c = p = 0: left at 0.5 ns (s_fl, 5 ns), right at 6 ns (s_fr, 5 ns), at
*      ft = 0, then at ft = 1 .. ft_more in the same session (alterparam ft_code, reset): the kit
*      and cells are read and expanded once (~6 CPU-s a run at tt) instead of four times, and
*      each setting's waveform is the same, bit for bit, as from a session of its own (tt).
* The deck's lines set ft_more (.csparam; 0 for runs a and b): steps.txt holds the deck's own ft,
* steps_ft<k>.txt ft = k for k = 1 .. ft_more.
* Each response is read before the next step starts; the script holds the 5 ns ones after 5 ns.
* Accuracy (judged against a reference run with reltol 1e-4, abstol 1e-11, vntol 1e-6 and the step
* capped at 10 ps; at tt, schematic, run a): the error sits on the edges, never in the settled tails.
* With the step capped at 20 ps and the default truncation tolerance (trtol 7) the edges were taken in
* 20 ps steps and s_c missed the reference by up to 1.51 mV (s_xl 0.16, s_xr 0.07); with trtol 1 the
* error control places 1-5 ps steps on the edges and the tails run at up to 100 ps: s_c within
* 0.33 mV, s_xl 0.022, s_xr 0.005, in 40% less CPU (886 time points against 1,259 for 21.6 ns).
* Operating point: straight to source stepping (noopiter gminsteps=0). At ff_cold the direct Newton
* fails here and dynamic gmin stepping took ~4,900 iterations (~40 CPU-s) for the fl = fr = +15
* point at ft = 2, 3; source stepping takes ~140 (tt ~160 against ~100 direct). It lands within
* 0.2 uV of the gmin-stepping point on the summing node, the FEXT taps' outputs and the pads
* (ff_cold, run c at ft = 3); at tt within 10 uV of the direct point on the summing node's common
* mode, its differential the same within 1e-11 V.
* Only the waveforms read are kept (save): the run is the same, bit for bit, with less memory.
* Run time, runs a, b, c (c: all four trim settings), CPU-s, one thread, schematic, tt / ss_hot /
* ff_cold: 33.2, 14.4, 41.8 / 39.5, 14.4, 54.2 / 33.9, 11.9, 54.1 (this machine at a load of
* 10-13 on its 8 cores); before, on the same load at tt and ff_cold: 37.1, 17.2, 96.0 (c0..c3) /
* 42.9, 12.1, 80.8 (ss_hot, a load of ~12) / 50.2, 22.7, 195.8.
.param tedge=67p
Vdata dsrc 0 PWL(0 0 {tsv} 0 {tsv+tedge} {vdd})
Vaggl asl 0 PWL(0 0 {tsl} 0 {tsl+tedge} {vdd})
Vaggr asr 0 PWL(0 0 {tsr} 0 {tsr+tedge} {vdd})
* slicer clocks: static levels (ck high, ckb low)
Vcks ck 0 {vdd}
Vckbs ckb 0 0

.options klu reltol=1e-3 abstol=1e-10 vntol=1e-5 trtol=1 noopiter gminsteps=0
.tran 1p {tstop} 0 100p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(sump) v(sumn) v(tv) v(tl) v(tr)
run
let ysum = v(sump) - v(sumn)
wrdata steps.txt ysum v(tv) v(tl) v(tr)
* the other trim settings (run c): the loop runs on control variables, which outlive each run's plot
let nmore = ft_more
set nm = "$&nmore"
set kk = 1
while $kk le $nm
  alterparam ft_code = $kk
  reset
  save v(sump) v(sumn) v(tv) v(tl) v(tr)
  run
  let ysum = v(sump) - v(sumn)
  wrdata steps_ft{$kk}.txt ysum v(tv) v(tl) v(tr)
  let kn = $kk + 1
  set kk = "$&kn"
end
.endc
