clk_buf bench: ck/ckb duty and skew, current, input capacitance, dividers after reset, DR5 step
* Input: 1 GHz differential clock as clk_dly gives it (CM 1.42 V, 0.4 V pp diff, 50 ps edges)
* through 500 ohm per side. Its phase steps +26 ps (one cd LSB) at 18.5 ns and back at 24.5 ns,
* one longer and one shorter cycle, each switch made in a flat part of both waveforms.
* Loads: as the lane hangs them (cells/lane.spice): ck drives the even and error slicers, ckb the
* odd slicer (cells/slicer.spice instances, each with its own ~20 um clk wire inside), both drive
* the demux, whose ck and ckb pins are one clkbuf_4 each (cells/demux.spice), so those two cells
* stand for it here, plus the lane's ~200 um of met2 from clk_buf to the slicers and the demux
* (20 fF each, as cells/lane.spice has it; clk_buf's own 30 fF is inside the cell). Slicers and demux
* cells run on their own supply, so clkbuf_ma counts clk_buf alone with the charging of its loads;
* the divider outputs' wires are inside clk_buf, and the demux's nor2 strobe gate is one more gate
* on ck500/ck250. The slicers' inputs sit at the summing node's CM (0.75 VDD) with +10 mV of signal
* through 250 ohm and 200 fF a side (the summing node), the data slicers' thresholds at 0 and the
* error slicer's at +40 mV, so on every ck edge the even slicer decides 1 and the error slicer 0.
* Prints: ck_duty_err_pct (worst of 6 cycles), ck_skew_ps (worst |ck crossing - ckb crossing|
* over both edges of 6 cycles), clkbuf_ma (mean over 8 ns), clkbuf_cin_ff (inp, 1 GHz AC at the
* balanced operating point), ck500/ck250/ck125 periods and delays from ck, div_ok, and
* min_pulse_ps (shortest high or low pulse of ck, ckb, ck500, ck250, ck125 across both steps).
* the kit's standard cells (sky130_fd_sc_hd) are supplied by signoff, which reads the cells instanced here
.include ../cells/clk_buf.spice
.include ../cells/slicer.spice
.param cm=1.42 amp=0.1

Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
* clock: pa nominal phase, pb one LSB (26 ps) later; s follows pa, then pb from 18.5 ns, then pa
* again from 24.5 ns (both switches inside a flat top). The ramp over the first 0.1 ns lets the
* operating point be the balanced one.
Vpa pa 0 pulse(-1 1 0.2n 50p 50p 450p 1n)
Vpb pb 0 pulse(-1 1 0.226n 50p 50p 450p 1n)
Bs s 0 v = min(time/0.1n, 1) * ((time < 18.5n) ? v(pa) : ((time < 24.5n) ? v(pb) : v(pa)))
Bp sp 0 v = {cm} + {amp}*v(s)
Bn sn 0 v = {cm} - {amp}*v(s)
* AC probe in series with inp (0 V at DC and in the transient)
Vac sp spa dc 0 ac 1
Rp spa inp 500
Rn sn inn 500
* reset: low until 3.3 ns, 50 ps edge through 1 kohm
Vr r0 0 pwl(0 0 3.3n 0 3.35n {vdd})
Rr r0 rstb 1k

X1 inp inn rstb ck ckb ck500 ck250 ck125 vdd 0 clk_buf
* the summing node's stand-in for the slicers' inputs: 0.75 VDD +-5 mV through 250 ohm, 200 fF a side
Vsp sps 0 {0.75*vdd + 0.005}
Vsn sns 0 {0.75*vdd - 0.005}
Rsp sps sump 250
Rsn sns sumn 250
Csp sump 0 200f
Csn sumn 0 200f
Vcms vcms 0 {0.75*vdd}
Vthp thp 0 {0.75*vdd + 0.02}
Vthn thn 0 {0.75*vdd - 0.02}
Xse sump sumn vcms vcms 0 ck qe qeb vdd2 0 slicer
Xsx sump sumn thp thn 0 ck qx qxb vdd2 0 slicer
Xso sump sumn vcms vcms 0 ckb qo qob vdd2 0 slicer
* the lane's wire from clk_buf to the slicers and the demux
Cw_ck ck 0 20f
Cw_ckb ckb 0 20f
* the demux's clock pins (its input cells) and its strobe gate on ck500/ck250
Xdk ck 0 0 vdd2 vdd2 dcki sky130_fd_sc_hd__clkbuf_4
Xdkb ckb 0 0 vdd2 vdd2 dckbi sky130_fd_sc_hd__clkbuf_4
Xdld ck500 ck250 0 0 vdd2 vdd2 dld sky130_fd_sc_hd__nor2_1

.control
op
ac lin 1 1e9 1e9
let yin = i(vac) / v(inp)
let cin = abs(imag(yin)) / (2*pi*1e9) * 1e15
let clkbuf_cin_ff = cin
print clkbuf_cin_ff
save v(vdd) v(ck) v(ckb) v(ck500) v(ck250) v(ck125) i(Vdd)
tran 5p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = vsup/2
* --- duty and skew over 6 cycles from 6.9 ns (steady state, before the phase steps)
let wduty = 0
let wskew = 0
foreach n 1 2 3 4 5 6
  meas tran cr$n when v(ck)=$&vh rise=$n td=6.9n
  meas tran cf$n when v(ck)=$&vh fall=$n td=6.9n
  meas tran bf$n when v(ckb)=$&vh fall=$n td=6.9n
  meas tran br$n when v(ckb)=$&vh rise=$n td=6.9n
end
meas tran cr7 when v(ck)=$&vh rise=7 td=6.9n
foreach n 1 2 3 4 5 6
  let de = 100
  let sk1 = 1000
  let sk2 = 1000
  let hi = cf$n - cr$n
  if hi lt 0
    let hi = hi + (cr7 - cr1)/6
  end
  let per = (cr7 - cr1)/6
  let de = abs(hi/per - 0.5) * 100
  if de gt wduty
    let wduty = de
  end
  let sk1 = abs(cr$n - bf$n) * 1e12
  let sk2 = abs(cf$n - br$n) * 1e12
  if sk1 gt wskew
    let wskew = sk1
  end
  if sk2 gt wskew
    let wskew = sk2
  end
end
* a measure that fails leaves its default (100 %, 1000 ps, 0 ps pulse, div_ok 0): the figure fails
let ck_duty_err_pct = wduty
let ck_skew_ps = wskew
print ck_duty_err_pct ck_skew_ps
print cr1 bf1 cf1 br1
* --- current (8 ns = one ck125 period, before the first step)
meas tran ivdd avg i(Vdd) from=6.5n to=14.5n
let clkbuf_ma = -ivdd * 1e3
print clkbuf_ma
* --- dividers: held low in reset, then periods of 2, 4, 8 ns, and delay from the ck edge
let r5 = vsup
let r25 = vsup
let r125 = vsup
meas tran rst500 max v(ck500) from=1n to=3.3n
meas tran rst250 max v(ck250) from=1n to=3.3n
meas tran rst125 max v(ck125) from=1n to=3.3n
let r5 = rst500
let r25 = rst250
let r125 = rst125
meas tran per500 trig v(ck500) val=$&vh rise=1 td=4n targ v(ck500) val=$&vh rise=2 td=4n
meas tran per250 trig v(ck250) val=$&vh rise=1 td=4n targ v(ck250) val=$&vh rise=2 td=4n
meas tran per125 trig v(ck125) val=$&vh rise=1 td=4n targ v(ck125) val=$&vh rise=2 td=4n
* a synchronous counter: ck125 rises on the ck edge on which ck250 and ck500 fall; each delay is
* from that ck rising edge (the last ck rise at least 0.2 ns before ck125's rise)
meas tran t125 when v(ck125)=$&vh rise=1 td=4n
let tw = t125 - 0.5n
meas tran t250 when v(ck250)=$&vh fall=1 td=$&tw
meas tran t500 when v(ck500)=$&vh fall=1 td=$&tw
let tck = t125 - 1.2n
meas tran tckr when v(ck)=$&vh rise=1 td=$&tck
let d500_ps = -1
let d250_ps = -1
let d125_ps = -1
let d500_ps = (t500 - tckr)*1e12
let d250_ps = (t250 - tckr)*1e12
let d125_ps = (t125 - tckr)*1e12
print d500_ps d250_ps d125_ps
let p5 = 0
let p25 = 0
let p125 = 0
let p5 = per500
let p25 = per250
let p125 = per125
let div_ok = 1
if abs(p5 - 2n) gt 20p
  let div_ok = 0
end
if abs(p25 - 4n) gt 20p
  let div_ok = 0
end
if abs(p125 - 8n) gt 20p
  let div_ok = 0
end
if r5 gt 0.1*vsup
  let div_ok = 0
end
if r25 gt 0.1*vsup
  let div_ok = 0
end
if r125 gt 0.1*vsup
  let div_ok = 0
end
if d500_ps lt 0
  let div_ok = 0
end
if d500_ps gt 1000
  let div_ok = 0
end
if d250_ps lt 0
  let div_ok = 0
end
if d250_ps gt 1000
  let div_ok = 0
end
if d125_ps lt 0
  let div_ok = 0
end
if d125_ps gt 1000
  let div_ok = 0
end
print div_ok
* --- DR5: shortest pulse of every clock output from 16 ns to 33 ns (both phase steps inside).
* r(n), f(n): the n-th rising and falling crossings after 16 ns; q(n), g(n): the n-th after the
* first rise and the first fall, i.e. r(n+1) and f(n+1). The pulses are |f(n)-r(n)| and the
* lesser of |r(n+1)-f(n)| and |f(n+1)-r(n)| (the greater spans a whole period). Counts fit 17 ns:
* 15 cycles of ck and ckb, 7 of ck500, 3 of ck250, 1 of ck125; a failed measure leaves a 0 ps
* pulse, which fails DR5.
let minp = 1
foreach sig ck ckb
  let tr1 = 0
  let tf1 = 0
  meas tran a$sig when v($sig)=$&vh rise=1 td=16n
  meas tran b$sig when v($sig)=$&vh fall=1 td=16n
  let tr1 = a$sig + 10p
  let tf1 = b$sig + 10p
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran r$n$sig when v($sig)=$&vh rise=$n td=16n
    meas tran f$n$sig when v($sig)=$&vh fall=$n td=16n
    meas tran q$n$sig when v($sig)=$&vh rise=$n td=$&tr1
    meas tran g$n$sig when v($sig)=$&vh fall=$n td=$&tf1
    let w1 = 0
    let w2 = 0
    let w3 = 0
    let w1 = abs(f$n$sig - r$n$sig)
    let w2 = abs(q$n$sig - f$n$sig)
    let w3 = abs(g$n$sig - r$n$sig)
    if w3 lt w2
      let w2 = w3
    end
    if w1 lt minp
      let minp = w1
    end
    if w2 lt minp
      let minp = w2
    end
  end
end
foreach sig ck500
  let tr1 = 0
  let tf1 = 0
  meas tran a$sig when v($sig)=$&vh rise=1 td=16n
  meas tran b$sig when v($sig)=$&vh fall=1 td=16n
  let tr1 = a$sig + 10p
  let tf1 = b$sig + 10p
  foreach n 1 2 3 4 5 6 7
    meas tran r$n$sig when v($sig)=$&vh rise=$n td=16n
    meas tran f$n$sig when v($sig)=$&vh fall=$n td=16n
    meas tran q$n$sig when v($sig)=$&vh rise=$n td=$&tr1
    meas tran g$n$sig when v($sig)=$&vh fall=$n td=$&tf1
    let w1 = 0
    let w2 = 0
    let w3 = 0
    let w1 = abs(f$n$sig - r$n$sig)
    let w2 = abs(q$n$sig - f$n$sig)
    let w3 = abs(g$n$sig - r$n$sig)
    if w3 lt w2
      let w2 = w3
    end
    if w1 lt minp
      let minp = w1
    end
    if w2 lt minp
      let minp = w2
    end
  end
end
foreach sig ck250
  let tr1 = 0
  let tf1 = 0
  meas tran a$sig when v($sig)=$&vh rise=1 td=16n
  meas tran b$sig when v($sig)=$&vh fall=1 td=16n
  let tr1 = a$sig + 10p
  let tf1 = b$sig + 10p
  foreach n 1 2 3
    meas tran r$n$sig when v($sig)=$&vh rise=$n td=16n
    meas tran f$n$sig when v($sig)=$&vh fall=$n td=16n
    meas tran q$n$sig when v($sig)=$&vh rise=$n td=$&tr1
    meas tran g$n$sig when v($sig)=$&vh fall=$n td=$&tf1
    let w1 = 0
    let w2 = 0
    let w3 = 0
    let w1 = abs(f$n$sig - r$n$sig)
    let w2 = abs(q$n$sig - f$n$sig)
    let w3 = abs(g$n$sig - r$n$sig)
    if w3 lt w2
      let w2 = w3
    end
    if w1 lt minp
      let minp = w1
    end
    if w2 lt minp
      let minp = w2
    end
  end
end
foreach sig ck125
  let tr1 = 0
  let tf1 = 0
  meas tran a$sig when v($sig)=$&vh rise=1 td=16n
  meas tran b$sig when v($sig)=$&vh fall=1 td=16n
  let tr1 = a$sig + 10p
  let tf1 = b$sig + 10p
  foreach n 1
    meas tran r$n$sig when v($sig)=$&vh rise=$n td=16n
    meas tran f$n$sig when v($sig)=$&vh fall=$n td=16n
    meas tran q$n$sig when v($sig)=$&vh rise=$n td=$&tr1
    meas tran g$n$sig when v($sig)=$&vh fall=$n td=$&tf1
    let w1 = 0
    let w2 = 0
    let w3 = 0
    let w1 = abs(f$n$sig - r$n$sig)
    let w2 = abs(q$n$sig - f$n$sig)
    let w3 = abs(g$n$sig - r$n$sig)
    if w3 lt w2
      let w2 = w3
    end
    if w1 lt minp
      let minp = w1
    end
    if w2 lt minp
      let minp = w2
    end
  end
end
let min_pulse_ps = minp*1e12
print min_pulse_ps
.endc
.end
