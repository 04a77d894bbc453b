* dc: DC levels of the model's parameter file: the summing node (sump - sumn, mV) with the victim's
* TX held at '0' and at '1' for the cursor at +15 alone (y0_c_mv, y1_c_mv) and the post tap at +15
* alone (y0_p_mv, y1_p_mv), the offset with every tap at 0 (yoff_mv, TX at '0'), and the victim
* pad's levels (pad_lo_mv, pad_hi_mv, with the cursor run). vr = 8, es = 0, ld = ld_ref. The run's lines
* set the cursor to +15 and the other taps to 0; this body moves them.
* Body of a deck that benches/model.sh completes in the run folder (kit header and cells, the
* channel, benches/char/front_end.spice and the run's code parameters).
* Circuit: benches/char/front_end.spice at DC: the victim's data source (CMOS level into the SST
* driver through 100 ohm) at 0 and at VDD; the neighbours' sources at 0; slicers idle (ck = VDD,
* ckb = 0, as benches/char/steps.sp).
* Prints name = value lines (mV).
* Run time, CPU-s, one thread, schematic, tt / ss_hot / ff_cold:
*   13.7 / 13.9 / 39.8 (this machine at a load of 8-12 on its 8 cores; the bench prints each run's
* as char_cpu_s_<run>; before the alters, at a load of 8-10: 10.6 / 9.6 / 20.2, and 17.9 / 14.1 /
* 40.1 at a load of ~11). At ff_cold every point's operating point goes through gmin stepping.
.param vtx=0
Vdata dsrc 0 {vtx}
Vaggl asl 0 0
Vaggr asr 0 0
Vcks ck 0 {vdd}
Vckbs ckb 0 0
.options reltol=1e-4
.control
* each code set and TX level by an alter of the sources (front_end.spice's code sources Vc0..Vc3,
* Vp0..Vp3 and this deck's Vdata), then its own operating point. Against alterparam and reset
* (which re-load the circuit, ~1 CPU-s each at tt) this gave the same seven levels to every digit
* printed at tt and ff_cold and took 17.5 against 21.6 CPU-s at tt (side by side, a load of ~11);
* at ff_cold each point still goes through gmin stepping (~600 iterations) either way. The default
* sparse solver: with KLU the five operating points took twice the CPU time at ff_cold.
op
let vh = v(vdd_rx)
set vhs = "$&vh"
* --- cursor +15 alone (the run's lines), TX at '0'
let y = (v(sump) - v(sumn))*1e3
let pad = v(pad_v)*1e3
echo "y0_c_mv = $&y"
echo "pad_lo_mv = $&pad"
* --- TX at '1'
alter vdata dc = $vhs
op
let y = (v(sump) - v(sumn))*1e3
let pad = v(pad_v)*1e3
echo "y1_c_mv = $&y"
echo "pad_hi_mv = $&pad"
* --- post +15 alone (cursor bits 3..0 off, post bits 3..0 on, signs at '+'), TX at '1' then '0'
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vp3 dc = $vhs
alter vp2 dc = $vhs
alter vp1 dc = $vhs
alter vp0 dc = $vhs
op
let y = (v(sump) - v(sumn))*1e3
echo "y1_p_mv = $&y"
alter vdata dc = 0
op
let y = (v(sump) - v(sumn))*1e3
echo "y0_p_mv = $&y"
* --- every tap at 0, TX at '0'
alter vp3 dc = 0
alter vp2 dc = 0
alter vp1 dc = 0
alter vp0 dc = 0
op
let y = (v(sump) - v(sumn))*1e3
echo "yoff_mv = $&y"
.endc
