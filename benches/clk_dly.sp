clk_dly bench: delay at all 32 codes, range, steps, monotonicity, current, output swing and CM
* Chain: 1 GHz forwarded-clock source (SST: 0..VDD, 40 ps edges, 50 ohm) through the line's DC
* resistance (20 ohm) onto the clock pad (rx_term 50 ohm to VDD, 200 fF pad/ESD), so the pad swings
* ~1.05 V..VDD; clk_rx; clk_dly (the block measured, on its own supply vddd); clk_buf's input
* amplifiers as its load (below).
* The trace's loss is left out: clk_dly's delay is measured from its own input, so only the shape
* of clk_rx's limited output enters, not the pad's.
* Delay(code) = time of the 2nd rising zero crossing of outp-outn minus that of inp-inn (both
* counted from t = 0, where every stage starts in a definite state: the pad starts at '0' and
* clk_rx's reference is started at the pad's mean by the .ic below).
* Prints, with the corner given by the header: clkdly_ps_at_code<n> for each code, clkdly_d0_ps (the
* insertion delay at code 0), clkdly_range_ps, clkdly_max_step_ps, clkdly_min_step_ps,
* clkdly_nonmonotonic (steps <= 0), clkdly_ma (vddd, mean over one period, the largest over the
* codes), clkdly_swing_mv (smallest pp differential output over the codes), clkdly_cm_v
* (output CM at code 0), clkdly_cin_ff (inp, AC at 1 GHz at the balanced operating point).
* A code whose crossing is not found, or whose measurement check (below) is off, prints
* clkdly_failed_code and no figure rows.
.include ../cells/bias_gen.spice
.include ../cells/rx_term.spice
.include ../cells/clk_rx.spice
.include ../cells/clk_dly.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Xbias vbn vcas vcm vcms vdd 0 bias_gen

* forwarded clock: SST output 0..VDD, 40 ps edges, Rout 50 ohm, line Rdc 20 ohm
Vs src 0 PULSE(0 {vdd} 0.2n 40p 40p 460p 1n)
Rs src pad 70
Cpad pad 0 200f
Xterm pad vdd 0 rx_term
Xrx pad ckp_rx ckn vbn vdd 0 clk_rx
* AC probe in series with inp (0 V at DC and in the transient)
Vac ckp_rx ckp dc 0 ac 1
.ic v(xrx.ref)={0.79*vdd}

* code pins: static CMOS levels (altered per code below)
Vc4 cd4 0 0
Vc3 cd3 0 0
Vc2 cd2 0 0
Vc1 cd1 0 0
Vc0 cd0 0 0
Xdly ckp ckn outp outn cd4 cd3 cd2 cd1 cd0 vbn vddd 0 clk_dly

* load: clk_buf's two input amplifiers as cells/clk_buf.spice draws them (nfet pairs W=4 L=0.15,
* pfet mirror loads W=4, 300 uA tails), on their own supply; each output side sees one gate on a
* mirror's diode side and one on a mirror's output side (with its Miller charge). The inverters
* and dividers behind them are left out to keep the 32 transient runs short.
Vddb vddb 0 {vdd}
XLta ta vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1a da outp ta 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2a oa outn ta 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3a da da vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4a oa da vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtb tb vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1b db outn tb 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2b ob outp tb 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3b db db vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4b ob db vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the next inverter's input on each amplifier output (nfet 1 + pfet 2, ~3 fF)
XL5a vddb oa vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6a 0 oa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5b vddb ob vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6b 0 ob 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* measurement check: two ideal pulses 250 ps apart, measured by the same lines at every code
* (must give 250.0 +/- 0.5 ps: catches a swapped edge or sign and a factor of 2)
Vk1 k1 0 PULSE(-1 1 0.3n 40p 40p 460p 1n)
Vk2 k2 0 PULSE(-1 1 0.55n 40p 40p 460p 1n)

.control
* --- input capacitance at the balanced operating point (pad at DC, clk_rx balanced)
op
let vdd0 = v(vdd)
set vdds = "$&vdd0"
ac lin 1 1e9 1e9
let yin = i(vac) / v(ckp)
let cin = abs(imag(yin)) / (2*pi*1e9) * 1e15
echo clkdly_cin_ff = $&cin
setplot const
let d = vector(32) * 0
let swpp = vector(32) * 0
let isup = vector(32) * 0
let cmv = vector(32) * 0
let bad = -1
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let a4 = b4*$vdds
  let a3 = b3*$vdds
  let a2 = b2*$vdds
  let a1 = b1*$vdds
  let a0 = b0*$vdds
  alter vc4 dc = $&a4
  alter vc3 dc = $&a3
  alter vc2 dc = $&a2
  alter vc1 dc = $&a1
  alter vc0 dc = $&a0
  * Steps of at most 3 ps (tstep, no tmax): the cap sets the delay's accuracy here; ~2,360 time
  * points a code at 2 ps, ~1,630 at 3, ~3 Newton iterations each, two thirds of the time in
  * evaluating the devices. Judged at ff_cold, where both DR4 rows are tightest, against a reference
  * run of the same deck with reltol 1e-4 and 1 ps steps (146,048 time points, 655 CPU-s): there
  * clkdly_range_ps 800.825, clkdly_max_step_ps 25.979 (step 8 -> 9). 2 ps (the setting before):
  * 800.76 and 25.979, delays within 0.115 ps and every step within 0.010 ps of the reference (75,648
  * points, 329 CPU-s); 3 ps (kept): 800.693 and 25.982, delays within 0.26 ps, steps within 0.020
  * ps (52,000 points, 240 CPU-s, 27% less); 4 ps (codes 0..9 only): steps within 0.041 ps, step 8
  * 25.946. At tt and ss_hot, 3 ps against 2 ps: range 979.413 / 1145.32 against 979.471 /
  * 1145.37, largest step 32.136 / 38.900 against 32.141 / 38.900, steps within 0.020 / 0.010 ps;
  * swing, CM and current within 0.02 mV, 0.1 mV and 0.001 mA. (At tt the 2 ps setting read the
  * delays within 0.055 ps of a reference of reltol 1e-4 and 1 ps steps, 485 CPU-s, in an earlier
  * hand run, and within 0.01 ps of one of reltol 1e-4 at 2 ps now.) Hand runs of signoff's deck
  * with its start-up file, one thread each, cells of 8406bf3, a shared 8-core machine at a load of
  * 22-30; ss_hot's 2 ps figures from the CI run of 8406bf3. Tried and not kept:
  * device bypass (28% less CPU; delays moved by up to 0.17 ps and steps by 0.21 ps at tt, codes
  * 0..3), KLU with bypass (33% less; 0.27 ps), reltol 2e-3 or 5e-3 (no fewer iterations, the step
  * cap sets the points), a shorter stop time (at ss_hot code 31's output crosses 2.22 ns after
  * the input's second edge, which starts at 1.2 ns: past 3.4 ns, where the swing, CM and current
  * window begins).
  tran 3p 4.4n
  let ta = -1
  let tb = -1
  let dif = v(outp) - v(outn)
  let din = v(ckp) - v(ckn)
  let tk1 = -1
  let tk2 = -1
  meas tran tk1 when v(k1)=0 rise=2
  meas tran tk2 when v(k2)=0 rise=2
  let kerr = abs((tk2 - tk1) * 1e12 - 250)
  meas tran ta when din=0 rise=2
  meas tran tb when dif=0 rise=2
  meas tran dmax max dif from=3.4n to=4.4n
  meas tran dmin min dif from=3.4n to=4.4n
  meas tran cmo avg v(outp) from=3.4n to=4.4n
  meas tran idd avg i(vddd) from=3.4n to=4.4n
  let dd = (tb - ta) * 1e12
  let ok = (ta gt 0) * (tb gt ta) * (tk1 gt 0) * (kerr lt 0.5)
  let pp = (dmax - dmin) * 1e3
  let ii = -idd * 1e3
  let cm0 = cmo
  set tp = $curplot
  set okv = "$&ok"
  set ddv = "$&dd"
  set ppv = "$&pp"
  set iiv = "$&ii"
  set cmvv = "$&cm0"
  setplot const
  if $okv lt 0.5
    let bad = code
  end
  let d[code] = $ddv
  let swpp[code] = $ppv
  let isup[code] = $iiv
  let cmv[code] = $cmvv
  destroy $tp
  let code = code + 1
end
if bad gt -0.5
  echo clkdly_failed_code = $&bad
else
  let st = vector(31) * 0
  let k = 0
  let nonmono = 0
  while k < 31
    let st[k] = d[k+1] - d[k]
    if st[k] le 0
      let nonmono = nonmono + 1
    end
    let k = k + 1
  end
  let code = 0
  while code < 32
    let dv = d[code]
    echo clkdly_ps_at_code$&code = $&dv
    let code = code + 1
  end
  let rng = d[31] - d[0]
  let mxs = vecmax(st)
  let mns = vecmin(st)
  let dz = d[0]
  let swmin = vecmin(swpp)
  let imax = vecmax(isup)
  let cm00 = cmv[0]
  echo clkdly_d0_ps = $&dz
  echo clkdly_range_ps = $&rng
  echo clkdly_max_step_ps = $&mxs
  echo clkdly_min_step_ps = $&mns
  echo clkdly_nonmonotonic = $&nonmono
  echo clkdly_ma = $&imax
  echo clkdly_swing_mv = $&swmin
  echo clkdly_cm_v = $&cm00
end
.endc
.end
