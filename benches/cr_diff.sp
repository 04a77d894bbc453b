cr_diff: time constant and 1 GHz gain of the CR differentiator into a FEXT multiplier input (schematic)
.include ../cells/cr_diff.spice
.include ../cells/bias_gen.spice
.include ../cells/mult.spice
Vddb vddb 0 {vdd}
Xbias vbn vcas vcm vcms vddb 0 bias_gen
* Driven as a neighbour's rx_in drives it: differential, at vcm, through rx_in's ~280 ohm loads
* (plain resistors here: they stand for the driving stage's output, not for part of the block).
* The figures are ratios to the block's own input pins, so the source impedance does not enter them.
Ecm cmx 0 vcm 0 1
Vdp sp cmx dc 0 ac 0.5
Vdn sn cmx dc 0 ac -0.5
Rop sp inp 282
Ron sn inn 282
Xdut inp inn outp outn vcm 0 cr_diff
* Load: the FEXT multiplier (cells/mult.spice) at code +15, its summing node held at 0.75*VDD by
* a source standing for the summer's load and CMFB.
Vsum sumx 0 {0.75*vdd}
Xmf outp outn sumx sumx 0 vddb vddb vddb vddb vcas vddb 0 mult
.control
op
let vo = (v(outp) + v(outn))/2
echo "cr_out_cm_v = $&vo"
ac dec 100 1e7 1e11
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let ph = 180/pi*cph(h)
* H = s*R*C / (1 + s*tau): the phase falls from +90 to 0 deg and is 45 deg at 1/(2*pi*tau)
meas ac f45 when ph=45 fall=1
let tau = 1e12/(2*pi*f45)
echo "cr_tau_ps = $&tau"
* index 200 = 1 GHz (100 points a decade from 10 MHz)
let g1 = mag(h[200])
echo "cr_gain = $&g1"
* in-band differentiator constant |H|/omega at 10 MHz (= R*C of the series cap and shunt R)
let rc = mag(h[0])/(2*pi*frequency[0])*1e12
echo "cr_rc_ps = $&rc"
let ghf = vecmax(mag(h))
echo "cr_hf_gain = $&ghf"
.endc
.end
