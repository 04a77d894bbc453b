vref_gen: level, ratio, error against the loaded pad mid-level, trim table (vr = 0..15) and power-up settling (schematic)
* Prints, at the corner given by the header:
*   at vr = 8 (the divider's own point): vref_v, vref_ratio, vref_mid_err_mv (vref against the
*     pad's loaded mid-level, DR2);
*   the trim (DR15), DC at every code: vref_mv_vr<n> (n = 0..15), vref_trim_lo_mv (vr = 0 minus
*     vr = 8), vref_trim_hi_mv (vr = 15 minus vr = 8), vref_trim_step_max_mv,
*     vref_trim_step_min_mv, vref_trim_nonmonotonic (steps that do not rise);
*   power-up: settle_ns, the last time vref is more than 1 mV from its final value, the largest
*     of vr = 0, 8 and 15 (the capacitive divider agrees with vr = 8 only, so the ends settle
*     last), and settle_vr8_ns.
* The step and monotonicity arithmetic is first run on a known table (steps 1, 3, -1, 2 mV: one
* step that does not rise, largest 3, smallest -1); a wrong answer prints vref_trim_failed and no
* trim figures.
.include ../cells/vref_gen.spice
.include ../cells/rx_term.spice
.include ../cells/rx_in.spice
.include ../cells/bias_gen.spice
* Supply: ramps 0 -> VDD in 10 ns at t = 0 (power-up), through 0.5 ohm of supply network.
Vsup vsup 0 pwl(0 0 10n {vdd})
Rsup vsup vdd 0.5
* vr = 8 (vr3 = 1), vr = 0 and vr = 15, each pin tied to the ramping supply or to ground
Xdut vref vdd 0 0 0 vdd 0 vref_gen
Xd0 vref0 0 0 0 0 vdd 0 vref_gen
Xd15 vref15 vdd vdd vdd vdd vdd 0 vref_gen
* Loads: the next stage, rx_in's ref gate, with rx_in biased and its line input at the mid-level
Xbias vbn vcas vcm vcms vdd 0 bias_gen
Vin inx 0 {0.7917*vdd}
Xin inx vref outp outn vbn vdd 0 rx_in
Rlp outp 0 100k
Rln outn 0 100k
Xin0 inx vref0 o0p o0n vbn vdd 0 rx_in
R0p o0p 0 100k
R0n o0n 0 100k
Xin15 inx vref15 o15p o15n vbn vdd 0 rx_in
R15p o15p 0 100k
R15n o15n 0 100k
* The pad's '0' level as the lane makes it: rx_term to VDD, the line's 20 ohm DC resistance and an
* SST leg pulling to ground through the same 50 ohm res_high_po bank (its Rout tracks rx_term,
* DR10). '1' = VDD, so the received mid-level is (VDD + pad0)/2.
Xterm pad0 vdd 0 rx_term
Rdc pad0 line0 20
Xdrv line0 0 0 rx_term
* Trim table: one more vref_gen on a DC supply (same 0.5 ohm), its code from static sources set by
* the loop below, loaded by an rx_in ref gate
Vdt vdtx 0 {vdd}
Rdt vdtx vddt 0.5
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Xdt vreft c3 c2 c1 c0 vddt 0 vref_gen
Xbt vbnt vcast vcmt vcmst vddt 0 bias_gen
Xint inxt vreft otp otn vbnt vddt 0 rx_in
Vint inxt 0 {0.7917*vdd}
Rtp otp 0 100k
Rtn otn 0 100k
.control
* ---- the step arithmetic on a known table first
compose kt values 0 1 4 3 5
let ks = vector(4)
let kn = 0
let j = 0
while j < 4
  let ks[j] = kt[j+1] - kt[j]
  if ks[j] le 0
    let kn = kn + 1
  end
  let j = j + 1
end
let kok = (kn eq 1) * (vecmax(ks) eq 3) * (vecmin(ks) eq -1)
set koks = "$&kok"
* ---- DC table over the codes
op
let vd0 = v(vddt)
set vds = "$&vd0"
setplot const
let tab = vector(16)
let code = 0
while code < 16
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let a3 = b3*$vds
  let a2 = b2*$vds
  let a1 = b1*$vds
  let a0 = b0*$vds
  alter vc3 dc = $&a3
  alter vc2 dc = $&a2
  alter vc1 dc = $&a1
  alter vc0 dc = $&a0
  op
  let vt = v(vreft)
  set vts = "$&vt"
  set tp = $curplot
  setplot const
  destroy $tp
  let tab[code] = 1000*$vts
  let code = code + 1
end
if $koks gt 0.5
  let st = vector(15)
  let nonmono = 0
  let k = 0
  while k < 15
    let st[k] = tab[k+1] - tab[k]
    if st[k] le 0
      let nonmono = nonmono + 1
    end
    let k = k + 1
  end
  let code = 0
  while code < 16
    let tv = tab[code]
    echo "vref_mv_vr$&code = $&tv"
    let code = code + 1
  end
  let tlo = tab[0] - tab[8]
  let thi = tab[15] - tab[8]
  let smax = vecmax(st)
  let smin = vecmin(st)
  echo "vref_trim_lo_mv = $&tlo"
  echo "vref_trim_hi_mv = $&thi"
  echo "vref_trim_step_max_mv = $&smax"
  echo "vref_trim_step_min_mv = $&smin"
  echo "vref_trim_nonmonotonic = $&nonmono"
else
  echo "vref_trim_failed = 1"
end
* ---- power-up and the vr = 8 figures
* Steps of at most 1 ns (tstep, no tmax). Cost at tt (schematic, hand run of signoff's deck, a
* shared 8-core machine at a load of 13-15): 8.9 CPU-s, 1,511 time points (12.0 CPU-s at ff_cold).
* Against a reference run (reltol 1e-4, steps of at most 0.5 ns: 15.6 CPU-s) this setting reads the
* settling times within 0.053 ns; steps of at most 5 ns (4.3 CPU-s) moved settle_vr8_ns by 1.5 ns
* and vref_mid_err_mv by 0.36 uV: kept as it is.
tran 1n 1.5u
let vfin = v(vref)[length(v(vref))-1]
let vdfin = v(vdd)[length(v(vdd))-1]
let ratio = vfin/vdfin
let mid = (vdfin + v(pad0)[length(v(pad0))-1])/2
let err = 1e3*(vfin - mid)
echo "vref_v = $&vfin"
echo "vref_ratio = $&ratio"
echo "vref_mid_err_mv = $&err"
* settling: the last time each vref is more than 1 mV from its final value
let dv = abs(v(vref) - vfin)
let vf0 = v(vref0)[length(v(vref0))-1]
let dv0 = abs(v(vref0) - vf0)
let vf15 = v(vref15)[length(v(vref15))-1]
let dv15 = abs(v(vref15) - vf15)
meas tran tset when dv=1e-3 fall=last
meas tran tset0 when dv0=1e-3 fall=last
meas tran tset15 when dv15=1e-3 fall=last
let ts8 = tset*1e9
let tsa = (tset0 + tset15 + abs(tset0 - tset15))/2
let tsw = 1e9*(tset + tsa + abs(tset - tsa))/2
echo "settle_vr8_ns = $&ts8"
echo "settle_ns = $&tsw"
.endc
.end
