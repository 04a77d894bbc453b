cr_diff: derivative constants, lead, time constant and input load of the differentiator into a FEXT multiplier (schematic)
.include ../cells/cr_diff.spice
.include ../cells/fext_amp.spice
.include ../cells/bias_gen.spice
.include ../cells/mult.spice
Vddb vddb 0 {vdd}
Xbias vbn vcas vcm vcms vddb 0 bias_gen
* Driven as a neighbour's rx_in drives it: differential, at vcm, through rx_in's ~280 ohm loads
* (plain resistors here: they stand for the driving stage's output, not for part of the block).
* The transfer is taken between the block's own pins, so the source impedance does not enter it.
* The input pins are reached through 0 V sense sources, whose currents give the input load.
Ecm cmx 0 vcm 0 1
Vdp sp cmx dc 0 ac 0.5
Vdn sn cmx dc 0 ac -0.5
Rop sp ip 282
Ron sn in 282
Vsip ip inp dc 0
Vsin in inn dc 0
Xdut inp inn outp outn vcm 0 cr_diff
* Load: the FEXT path's gain stage (cells/fext_amp.spice) into the FEXT multiplier (cells/mult.spice)
* at code +15, its summing node held at 0.75*VDD by a source standing for the summer's load and CMFB.
* The stage's trim ft (DR23) sits in fext_amp, not here; it changes this block's load only through
* the stage's input (Miller) capacitance. The row's cr_tau_ps is taken at ft = 0; the same figures
* at ft = 3 (the fastest, most current) follow as cr_tau_ft3_ps and cr_cin_ft3_ff.
.param k1=0 k0=0
Vft1 ft1 0 {vdd*k1}
Vft0 ft0 0 {vdd*k0}
Xamp outp outn ap an ft1 ft0 vbn vddb 0 fext_amp
Vsum sumx 0 {0.75*vdd}
Xmf ap an sumx sumx 0 vddb vddb vddb vddb vcas vddb 0 mult
* Cost (schematic, hand run of signoff's deck, a shared 8-core machine at a load of 13-15):
* 0.9 CPU-s at tt, 1.0 at ff_cold: operating points and AC only, no step to set.
.control
op
let vo = (v(outp) + v(outn))/2
echo "cr_out_cm_v = $&vo"
* --- transfer, 100 points a decade from 10 MHz: index 0 = 10 MHz, 200 = 1 GHz, 230 = 2 GHz,
* 248 = 3 GHz
ac dec 100 1e7 1e11
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180/pi*cph(h)
* in-band derivative constant |H|/omega at 10 MHz: C0*Ra*R3/(Ra+R1+R3) for the lead-lag network
let rc = mag(h[0])/(2*pi*frequency[0])*1e12
echo "cr_rc_ps = $&rc"
* derivative constant at 2 GHz, above the lead's zero: the lead's gain shows as cr_rc_2g_ps / cr_rc_ps
let rc2 = mag(h[230])/(2*pi*frequency[230])*1e12
echo "cr_rc_2g_ps = $&rc2"
let g1 = mag(h[200])
echo "cr_gain = $&g1"
* phase at 1 and 2 GHz: +90 deg is a pure derivative; above 90 the lead, below it the output pole
let p1 = ph[200]
let p2 = ph[230]
echo "cr_phase_1g_deg = $&p1"
echo "cr_phase_2g_deg = $&p2"
let ghf = vecmax(mag(h))
echo "cr_hf_gain = $&ghf"
* input load a side at 1 GHz: Im(Y)/omega of one input pin (the pair is driven +-0.5 V)
let yin = i(vsip)/v(inp)
let cin = imag(yin[200])/(2*pi*frequency[200])*1e15
echo "cr_cin_ff = $&cin"
* --- time constant, as first defined for this row: H's phase falls from +90 deg (a derivative; the
* lead section lifts it above 90 in band) towards 0, and 1/(2*pi*tau) is where it passes 45 deg
meas ac f45 when ph=45 fall=1
let tau = 1e12/(2*pi*f45)
echo "cr_tau_ps = $&tau"
* --- the same time constant and input load with the stage at ft = 3
alterparam k1=1
alterparam k0=1
reset
ac dec 100 1e7 1e11
let h3 = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph3 = 180/pi*cph(h3)
meas ac f45_ft3 when ph3=45 fall=1
let tau3 = 1e12/(2*pi*f45_ft3)
echo "cr_tau_ft3_ps = $&tau3"
let yin3 = i(vsip)/v(inp)
let cin3 = imag(yin3[200])/(2*pi*frequency[200])*1e15
echo "cr_cin_ft3_ff = $&cin3"
.endc
.end
