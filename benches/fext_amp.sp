fext_amp: gain, bandwidth, output CM, current and input load of the FEXT path's gain stage (schematic)
.include ../cells/fext_amp.spice
.include ../cells/cr_diff.spice
.include ../cells/bias_gen.spice
.include ../cells/mult.spice
* Supplies: the stage alone on vdd (its current is fext_amp_ma, counted on vdd_rx in the lane);
* bias and the load multiplier on vddb.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xbias vbn vcas vcm vcms vddb 0 bias_gen
* Driven as in the lane: a neighbour's rx_in output (~282 ohm a side at vcm; plain resistors
* standing for the driving stage) through cr_diff. The transfer is taken between the stage's own
* pins; its input pins are reached through 0 V sense sources, whose currents give the input load.
Ecm cmx 0 vcm 0 1
Vdp sp cmx dc 0 ac 0.5
Vdn sn cmx dc 0 ac -0.5
Rop sp ip 282
Ron sn in 282
Xcr ip in cp cn vcm 0 cr_diff
Vsip cp inp dc 0
Vsin cn inn dc 0
* the trim ft (DR23) = 2*k1 + k0, each setting in turn (the control block below)
.param k1=0 k0=0
Vft1 ft1 0 {vdd*k1}
Vft0 ft0 0 {vdd*k0}
Xdut inp inn outp outn ft1 ft0 vbn vdd 0 fext_amp
* Load: the FEXT multiplier (cells/mult.spice) at code +15, its summing node held at 0.75*VDD by a
* source standing for the summer's load and CMFB.
Vsum sumx 0 {0.75*vdd}
Xmf outp outn sumx sumx 0 vddb vddb vddb vddb vcas vddb 0 mult
* Figures at each ft (k1 k0 = ft1 ft0), NAME_ftK: current, output and input CM, gain at 10 MHz
* (index 0 of the AC sweep, 100 points a decade from 10 MHz) and at 1 GHz (index 200), -3 dB
* bandwidth, peaking, input load a side at 1 GHz (Im(Y)/omega of one input pin). ft = 0 is the
* stage with every trim leg off. Each setting's bandwidth has a measure of its own name (a failed
* measure keeps an old value).
* Cost (schematic, hand run of signoff's deck, a shared 8-core machine at a load of 13-15):
* 1.8 CPU-s at tt, 2.2 at ff_cold: operating points and AC only, no step to set.
.control
* --- ft = 0
alterparam k1=0
alterparam k0=0
reset
op
let ma = -i(vdd)*1e3
let cmo = (v(outp) + v(outn))/2
let cmi = (v(inp) + v(inn))/2
echo "fext_amp_ma_ft0 = $&ma"
echo "fext_amp_out_cm_v_ft0 = $&cmo"
echo "fext_amp_in_cm_v_ft0 = $&cmi"
ac dec 100 1e7 1e11
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hm = mag(h)
let g0 = hm[0]
echo "fext_amp_gain_ft0 = $&g0"
let g1 = hm[200]
echo "fext_amp_gain_1g_ft0 = $&g1"
let h3 = g0/sqrt(2)
meas ac bw0_hz when hm=h3 fall=1
let bwg = bw0_hz/1e9
echo "fext_amp_bw_ghz_ft0 = $&bwg"
let pk = 20*log10(vecmax(hm)/g0)
echo "fext_amp_peaking_db_ft0 = $&pk"
let yin = i(vsip)/v(inp)
let cin = imag(yin[200])/(2*pi*frequency[200])*1e15
echo "fext_amp_cin_ff_ft0 = $&cin"
* --- ft = 1
alterparam k1=0
alterparam k0=1
reset
op
let ma = -i(vdd)*1e3
let cmo = (v(outp) + v(outn))/2
let cmi = (v(inp) + v(inn))/2
echo "fext_amp_ma_ft1 = $&ma"
echo "fext_amp_out_cm_v_ft1 = $&cmo"
echo "fext_amp_in_cm_v_ft1 = $&cmi"
ac dec 100 1e7 1e11
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hm = mag(h)
let g0 = hm[0]
echo "fext_amp_gain_ft1 = $&g0"
let g1 = hm[200]
echo "fext_amp_gain_1g_ft1 = $&g1"
let h3 = g0/sqrt(2)
meas ac bw1_hz when hm=h3 fall=1
let bwg = bw1_hz/1e9
echo "fext_amp_bw_ghz_ft1 = $&bwg"
let pk = 20*log10(vecmax(hm)/g0)
echo "fext_amp_peaking_db_ft1 = $&pk"
let yin = i(vsip)/v(inp)
let cin = imag(yin[200])/(2*pi*frequency[200])*1e15
echo "fext_amp_cin_ff_ft1 = $&cin"
* --- ft = 2
alterparam k1=1
alterparam k0=0
reset
op
let ma = -i(vdd)*1e3
let cmo = (v(outp) + v(outn))/2
let cmi = (v(inp) + v(inn))/2
echo "fext_amp_ma_ft2 = $&ma"
echo "fext_amp_out_cm_v_ft2 = $&cmo"
echo "fext_amp_in_cm_v_ft2 = $&cmi"
ac dec 100 1e7 1e11
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hm = mag(h)
let g0 = hm[0]
echo "fext_amp_gain_ft2 = $&g0"
let g1 = hm[200]
echo "fext_amp_gain_1g_ft2 = $&g1"
let h3 = g0/sqrt(2)
meas ac bw2_hz when hm=h3 fall=1
let bwg = bw2_hz/1e9
echo "fext_amp_bw_ghz_ft2 = $&bwg"
let pk = 20*log10(vecmax(hm)/g0)
echo "fext_amp_peaking_db_ft2 = $&pk"
let yin = i(vsip)/v(inp)
let cin = imag(yin[200])/(2*pi*frequency[200])*1e15
echo "fext_amp_cin_ff_ft2 = $&cin"
* --- ft = 3
alterparam k1=1
alterparam k0=1
reset
op
let ma = -i(vdd)*1e3
let cmo = (v(outp) + v(outn))/2
let cmi = (v(inp) + v(inn))/2
echo "fext_amp_ma_ft3 = $&ma"
echo "fext_amp_out_cm_v_ft3 = $&cmo"
echo "fext_amp_in_cm_v_ft3 = $&cmi"
ac dec 100 1e7 1e11
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hm = mag(h)
let g0 = hm[0]
echo "fext_amp_gain_ft3 = $&g0"
let g1 = hm[200]
echo "fext_amp_gain_1g_ft3 = $&g1"
let h3 = g0/sqrt(2)
meas ac bw3_hz when hm=h3 fall=1
let bwg = bw3_hz/1e9
echo "fext_amp_bw_ghz_ft3 = $&bwg"
let pk = 20*log10(vecmax(hm)/g0)
echo "fext_amp_peaking_db_ft3 = $&pk"
let yin = i(vsip)/v(inp)
let cin = imag(yin[200])/(2*pi*frequency[200])*1e15
echo "fext_amp_cin_ff_ft3 = $&cin"
.endc
.end
