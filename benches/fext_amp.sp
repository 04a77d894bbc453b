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
* Figures at each ft: NAME_ftK (K = 0..3): current, output CM, gain at 10 MHz and 1 GHz, bandwidth,
* peaking, input load. ft = 0 is the stage as it was before the trim (every leg off).
.control
let k1v = vector(4)
let k0v = vector(4)
let k1v[2] = 1
let k1v[3] = 1
let k0v[1] = 1
let k0v[3] = 1
let k = 0
while k < 4
  let a1 = k1v[k]
  let a0 = k0v[k]
  alterparam k1 = $&a1
  alterparam k0 = $&a0
  reset
  op
  let ma = -i(vdd)*1e3
  let cmo = (v(outp) + v(outn))/2
  let cmi = (v(inp) + v(inn))/2
  echo "fext_amp_ma_ft$&k = $&ma"
  echo "fext_amp_out_cm_v_ft$&k = $&cmo"
  echo "fext_amp_in_cm_v_ft$&k = $&cmi"
* transfer, 100 points a decade from 10 MHz: index 0 = 10 MHz, 200 = 1 GHz
  ac dec 100 1e7 1e11
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let hm = mag(h)
  let g0 = hm[0]
  echo "fext_amp_gain_ft$&k = $&g0"
  let g1 = hm[200]
  echo "fext_amp_gain_1g_ft$&k = $&g1"
  let h3 = g0/sqrt(2)
  let bw = -1
  meas ac bw when hm=h3 fall=1
  if bw < 0
    echo "fext_amp: no -3 dB point at ft $&k"
    quit 1
  end
  let bwg = bw/1e9
  echo "fext_amp_bw_ghz_ft$&k = $&bwg"
  let pk = 20*log10(vecmax(hm)/g0)
  echo "fext_amp_peaking_db_ft$&k = $&pk"
* input load a side at 1 GHz: Im(Y)/omega of one input pin
  let yin = i(vsip)/v(inp)
  let cin = imag(yin[200])/(2*pi*frequency[200])*1e15
  echo "fext_amp_cin_ff_ft$&k = $&cin"
  let k = k + 1
end
.endc
.end
