rx_in: bandwidth, gain, current, output CM and compression of the input stage into its real loads (schematic)
.include ../cells/rx_in.spice
.include ../cells/rx_term.spice
.include ../cells/vref_gen.spice
.include ../cells/cr_diff.spice
.include ../cells/fext_amp.spice
.include ../cells/bias_gen.spice
.include ../cells/mult.spice
* Supplies: the stage alone on vdd (its current is rx_in_ma); bias, vref, termination on vddb.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xbias vbn vcas vcm vcms vddb 0 bias_gen
Xvref vrefo vddb 0 0 0 vddb 0 vref_gen
* ref pin through a 0 V sense source (AC 1 V in the second AC run gives the ref pin's capacitance)
Vsref vrefo ref dc 0 ac 0
* Driver stand-in: an SST leg, ideal 0 / VDD behind 50 ohm of the same res_high_po bank as the
* termination (so its Rout tracks rx_term, DR10), then the line's 20 ohm DC resistance; the pad
* carries 200 fF of pad and ESD and rx_term to VDD. '1' = VDD, '0' = 0.583*VDD, mid = 0.792*VDD.
* Transient: a slow 0 -> VDD -> 0 ramp (0-20 ns, for compression), then 1010 at 2 Gb/s with
* 40 ps edges (20-28 ns, for vref kickback). AC 1 V at the mid-level (Vs = VDD/2).
Vs src 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 1n {vdd/2} 5n 0 15n {vdd} 20n {vdd}
+ 20.04n 0 20.5n 0 20.54n {vdd} 21n {vdd} 21.04n 0 21.5n 0 21.54n {vdd} 22n {vdd} 22.04n 0 22.5n 0
+ 22.54n {vdd} 23n {vdd} 23.04n 0 23.5n 0 23.54n {vdd} 24n {vdd} 24.04n 0 24.5n 0 24.54n {vdd}
+ 25n {vdd} 25.04n 0 25.5n 0 25.54n {vdd} 26n {vdd} 26.04n 0 26.5n 0 26.54n {vdd} 27n {vdd})
Xdrv line src 0 rx_term
Rdc line pad 20
Cpad pad 0 200f
Xterm pad vddb 0 rx_term
* in pin through a 0 V sense source (its current gives the in pin's capacitance)
Vsin pad in dc 0
Xdut in ref outp outn vbn vdd 0 rx_in
* Loads: the cursor multiplier (cells/mult.spice, code +15: every unit's cascode on), the delay
* line's input (cells/dly_line.spice not yet written: a kit NMOS gate of ~20 fF a side, nfet W=4.8
* L=0.5 in inversion; 16.8 fF at W=4 in a 1 GHz AC check, scaled), and two neighbours' cr_diff as
* they are used, each into its FEXT gain stage (fext_amp) and FEXT multiplier at code +15. The
* multipliers' summing node is held at 0.75*VDD by a source standing for the summer's load and
* CMFB; they and the gain stages run from vddb, so their
* current is not in rx_in_ma.
Vsum sumx 0 {0.75*vdd}
Xmc outp outn sumx sumx 0 vddb vddb vddb vddb vcas vddb 0 mult
XMd1 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMd2 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
Xcr1 outp outn a1p a1n vcm 0 cr_diff
Xcr2 outp outn a2p a2n vcm 0 cr_diff
Xa1 a1p a1n f1p f1n vbn vddb 0 fext_amp
Xa2 a2p a2n f2p f2n vbn vddb 0 fext_amp
Xmf1 f1p f1n sumx sumx 0 vddb vddb vddb vddb vcas vddb 0 mult
Xmf2 f2p f2n sumx sumx 0 vddb vddb vddb vddb vcas vddb 0 mult
.control
op
let ma = -i(vdd)*1e3
let cm = (v(outp) + v(outn))/2
let padmid = v(pad)
echo "rx_in_ma = $&ma"
echo "out_cm_v = $&cm"
echo "rx_in_pad_mid_v = $&padmid"
* AC from the pad to outp - outn; gain at 10 MHz, -3 dB point, and peaking above the low-f gain
ac dec 50 1e7 3e10
let h = mag((v(outp) - v(outn)) / v(pad))
let g0 = h[0]
let pk = 20*log10(vecmax(h)/g0)
let h3 = g0/sqrt(2)
meas ac rx_in_bw when h=h3 fall=1
let bwg = rx_in_bw/1e9
echo "rx_in_bw_ghz = $&bwg"
echo "rx_in_gain = $&g0"
set gsmall = "$&g0"
echo "rx_in_peaking_db = $&pk"
* input capacitance of the in pin at 1 GHz (index 100 = 1 GHz at 50 points a decade from 10 MHz)
let yin = i(vsin)/v(in)
let cin = imag(yin[100])/(2*pi*frequency[100])*1e15
echo "rx_in_cin_ff = $&cin"
* second AC run: 1 V on the ref pin alone, for its capacitance
alter @vs[acmag] = 0
alter @vsref[acmag] = 1
ac dec 50 1e7 3e10
let yref = i(vsref)/v(ref)
let cref = imag(yref[100])/(2*pi*frequency[100])*1e15
echo "rx_in_cref_ff = $&cref"
* transient: slow ramp for the large-signal gain, then 1010 at 2 Gb/s for the kickback on vref
tran 2p 27n
meas tran pad1 max v(pad) from=5n to=20n
meas tran pad0 min v(pad) from=1n to=15n
let od = v(outp) - v(outn)
meas tran od1 max od from=5n to=20n
meas tran od0 min od from=1n to=15n
meas tran vref_hi max v(ref) from=21n to=27n
meas tran vref_lo min v(ref) from=21n to=27n
let padpp = pad1 - pad0
let outpp = od1 - od0
let glarge = outpp/padpp
* compression: large-signal gain over the pad's full swing against the small-signal gain at the
* mid-level; positive = compression, negative = expansion
let comp = 100*(1 - glarge/$gsmall)
let kick = 1e3*(vref_hi - vref_lo)
* integral nonlinearity on the rising ramp: largest distance from the end-point line, % of out pp
let dev = abs(od - (od0 + glarge*(v(pad) - pad0)))
meas tran devmax max dev from=5.2n to=14.8n
let inl = 100*devmax/outpp
echo "rx_in_pad_pp_v = $&padpp"
echo "rx_in_out_pp_v = $&outpp"
echo "rx_in_compression_pct = $&comp"
echo "rx_in_vref_kick_mv = $&kick"
echo "rx_in_inl_pct = $&inl"
.endc
.end
