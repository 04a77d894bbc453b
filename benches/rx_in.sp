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
Xa1 a1p a1n f1p f1n 0 0 vbn vddb 0 fext_amp
Xa2 a2p a2n f2p f2n 0 0 vbn vddb 0 fext_amp
Xmf1 f1p f1n sumx sumx 0 vddb vddb vddb vddb vcas vddb 0 mult
Xmf2 f2p f2n sumx sumx 0 vddb vddb vddb vddb vcas vddb 0 mult
* ---- measurement check (ideal networks, not part of any path), 1 V AC each in the same AC run:
* k1: single pole, 1 kohm into 63.662 fF: -3 dB at 2.500 GHz, no peaking;
* k2: series R-L-C low-pass, f0 = 3 GHz, Q = 1 (530.52 ohm, 28.145 nH, 100 fF): peaks +1.249 dB,
*     -3 dB at 3.816 GHz, gains at 1 GHz (no loss there);
* k3: shelf, 300 ohm into (1 kohm + 50 fF) and 5 fF: falls to -2.5 dB and stays above -3 dB to
*     30 GHz; -0.279 dB at the sweep's 1.023 GHz point, so its single-pole equivalent is 3.971 GHz.
Vk1 k1i 0 dc 0 ac 1
Rk1 k1i k1o 1k
Ck1 k1o 0 63.662f
Vk2 k2i 0 dc 0 ac 1
Rk2 k2i k2a 530.52
Lk2 k2a k2o 28.145n
Ck2 k2o 0 100f
Vk3 k3i 0 dc 0 ac 1
Rk3 k3i k3o 300
Rk3b k3o k3m 1k
Ck3 k3m 0 50f
Ck3b k3o 0 5f
.control
op
let ma = -i(vdd)*1e3
let cm = (v(outp) + v(outn))/2
let padmid = v(pad)
echo "rx_in_ma = $&ma"
echo "out_cm_v = $&cm"
echo "rx_in_pad_mid_v = $&padmid"
* AC from the pad to outp - outn (10 MHz to 30 GHz, 50 points a decade; index 100 is ngspice's
* point nearest 1 GHz, at 1.023 GHz).
* Bandwidth (DR6: the loss at the 1 GHz Nyquist frequency that one post tap cannot remove): the
* lower of (a) the first falling -3 dB crossing of |H| against its 10 MHz gain (30 GHz, the
* sweep's top, when there is none below it) and (b) the single pole that loses as much at 1 GHz,
* f_eq = f1 / sqrt((g0/|H(f1)|)^2 - 1), f1 the sweep's point at 1 GHz (none when |H(f1)| >= g0).
* For one pole the two agree; a response that droops and then shelves just above -3 dB (the
* degeneration zero, ss / 1.71 V / -40 C with high passives: its first crossing jumped from ~4 to
* 18 GHz while it lost 0.82 dB at 1 GHz, more than a 2.5 GHz pole's 0.64 dB) is held to (b); a
* flat, peaked or multi-pole one to (a), as before. The same lines measure the three networks
* k1..k3 first; a check off by more than 1% (the peaking by more than 0.05 dB), a missing AC
* result or a missing 1 GHz point prints rx_in_measurement_failed = 1 and no bandwidth.
ac dec 50 1e7 3e10
let h = mag((v(outp) - v(outn)) / v(pad))
let hk1 = mag(v(k1o) / v(k1i))
let hk2 = mag(v(k2o) / v(k2i))
let hk3 = mag(v(k3o) / v(k3i))
let bad = 0
* f1: the sweep's point at index 100 (1.023 GHz; its own frequency is used, within 5% of 1 GHz)
let fn1 = -1
let fn1 = real(frequency[100])
if abs(fn1/1e9 - 1) gt 0.05
  let bad = 1
end
foreach sig hk1 hk2 hk3 h
  let g0t = -1
  let hnt = -1
  let pkt = -100
  let hv = 0
  let hv = $sig
  let g0t = hv[0]
  let hnt = hv[100]
  let pkt = 20*log10(vecmax(hv)/g0t)
  if g0t le 0
    let bad = 1
  end
  if hnt le 0
    let bad = 1
  end
  let h3t = g0t/sqrt(2)
  let xct = 30e9
  let xm_$sig = 30e9
  meas ac xm_$sig when hv=$&h3t fall=1
  let xct = xm_$sig
  let fqt = 1e12
  let rt = (g0t/hnt)^2 - 1
  if rt gt 0
    let fqt = fn1/sqrt(rt)
  end
  let bwt = xct
  if fqt lt bwt
    let bwt = fqt
  end
  let bw_$sig = bwt
  let xc_$sig = xct
  let fq_$sig = fqt
  let pk_$sig = pkt
  let g0_$sig = g0t
  let hn_$sig = hnt
end
* known answers: k1 2.500 GHz / 0 dB, k2 3.816 GHz / 1.249 dB, k3 3.971 GHz / 0 dB
if abs(bw_hk1/2.500e9 - 1) gt 0.01
  let bad = 1
end
if abs(bw_hk2/3.816e9 - 1) gt 0.01
  let bad = 1
end
if abs(bw_hk3/3.971e9 - 1) gt 0.01
  let bad = 1
end
if abs(pk_hk1) gt 0.05
  let bad = 1
end
if abs(pk_hk2 - 1.249) gt 0.05
  let bad = 1
end
if abs(pk_hk3) gt 0.05
  let bad = 1
end
let g0 = g0_h
let pk = pk_h
let bwg = bw_h/1e9
let bw3 = xc_h/1e9
let bwq = fq_h/1e9
let lossn = 20*log10(hn_h/g0_h)
let ck1 = bw_hk1/1e9
let ck2 = bw_hk2/1e9
let ck3 = bw_hk3/1e9
let ckp = pk_hk2
if bad gt 0.5
  echo "rx_in_measurement_failed = 1"
else
  echo "rx_in_bw_check_ghz = $&ck1 $&ck2 $&ck3"
  echo "rx_in_peaking_check_db = $&ckp"
  echo "rx_in_bw_ghz = $&bwg"
  echo "rx_in_bw_3db_ghz = $&bw3"
  echo "rx_in_bw_nyq_ghz = $&bwq"
  echo "rx_in_loss_1g_db = $&lossn"
  echo "rx_in_gain = $&g0"
  echo "rx_in_peaking_db = $&pk"
end
set gsmall = "$&g0"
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
* Steps of at most 10 ps. Cost at tt (schematic, hand runs of signoff's deck, a shared 8-core
* machine at a load of 13-15): with steps of at most 2 ps (tstep, no tmax) 69.1 CPU-s, 13,601 time
* points, 2/3 of the transient's time in evaluating the devices, 89.2 CPU-s at ff_cold; with at most
* 10 ps 18.5 CPU-s. Against a reference run (reltol 1e-4, steps of at most 1 ps) the 2 ps setting
* read within 4e-5 % (compression, INL) and 1 uV, the 10 ps one within 0.0045 % (rx_in_compression_pct)
* and 0.0025 % (rx_in_inl_pct): a thousandth of the architecture's 5 % compression budget for the
* block's output (no row reads them), so 10 ps is kept
* (chgtol=1e-16 too: 13.4 CPU-s, the same moves; KLU: 87.3 CPU-s at 2 ps).
tran 2p 27n 0 10p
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
