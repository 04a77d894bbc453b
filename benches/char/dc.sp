* dc: DC levels of the model's parameter file: the summing node (sump - sumn, mV) with the victim's
* TX held at '0' and at '1' for the cursor at +15 alone (y0_c_mv, y1_c_mv) and the post tap at +15
* alone (y0_p_mv, y1_p_mv), the offset with every tap at 0 (yoff_mv, TX at '0'), and the victim
* pad's levels (pad_lo_mv, pad_hi_mv, with the cursor run). vr = 8, es = 0, ld = ld_ref.
* Body of a deck that benches/model.sh completes in the run folder (kit header and cells, the
* channel, benches/char/front_end.spice and the run's code parameters).
* Circuit: benches/char/front_end.spice at DC: the victim's data source (CMOS level into the SST
* driver through 100 ohm) at 0 and at VDD; the neighbours' sources at 0; slicers idle (ck = VDD,
* ckb = 0, as benches/char/steps.sp). Each code set starts from its own operating point (reset).
* Prints name = value lines (mV). Run time: the model bench's log.
Vdata dsrc 0 0
Vaggl asl 0 0
Vaggr asr 0 0
Vcks ck 0 {vdd}
Vckbs ckb 0 0
.options klu reltol=1e-4
.control
op
let vh = v(vdd_rx)
set vhs = "$&vh"
* --- cursor +15 alone
alterparam c_code = 15
alterparam p_code = 0
reset
dc vdata 0 $vhs $vhs
let y = (v(sump) - v(sumn))*1e3
let pad = v(pad_v)*1e3
let y0 = y[0]
let y1 = y[1]
let p0 = pad[0]
let p1 = pad[1]
echo "y0_c_mv = $&y0"
echo "y1_c_mv = $&y1"
echo "pad_lo_mv = $&p0"
echo "pad_hi_mv = $&p1"
* --- post +15 alone
alterparam c_code = 0
alterparam p_code = 15
reset
dc vdata 0 $vhs $vhs
let y = (v(sump) - v(sumn))*1e3
let y0 = y[0]
let y1 = y[1]
echo "y0_p_mv = $&y0"
echo "y1_p_mv = $&y1"
* --- every tap at 0, TX at '0'
alterparam c_code = 0
alterparam p_code = 0
reset
op
let y = (v(sump) - v(sumn))*1e3
echo "yoff_mv = $&y"
.endc
