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
* Measurement check in the run: ideal pairs of known duty error (3.0%) and skew (13 ps, on either
* edge pair) and ideal clocks with known shortest pulses (420 / 440 ps, high or low, in either
* order) go through the same lines; unless all give their answers (duty 0.05%, skew 0.2 ps, pulse
* 1 ps), or when a ck/ckb crossing is missing, the deck prints clk_buf_measurement_failed = 1 and
* not ck_duty_err_pct, ck_skew_ps or min_pulse_ps (their rows then fail as not measured).
* The current and divider lines are checked likewise on an ideal counter built after the transient
* (see there); a wrong answer prints clk_buf_measurement_failed = 1 and not clkbuf_ma or div_ok.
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

* ---- measurement check (ideal sources, not part of any path), measured by the same lines:
* duty and skew: ka1/ka2 high 470 ps of each 1 ns (50% crossings 0.31 and 0.78 ns + k ns, so a
* duty error of 3.0%); kb1 falls 13 ps after ka1 rises and rises 6 ps before ka1 falls, kb2 the
* other way round (6 ps, 13 ps): skew 13 ps from either edge pair.
Vka1 ka1 0 pulse(0 {vdd} 0.3n 20p 20p 450p 1n)
Vkb1 kb1 0 pulse({vdd} 0 0.313n 20p 20p 431p 1n)
Vka2 ka2 0 pulse(0 {vdd} 0.3n 20p 20p 450p 1n)
Vkb2 kb2 0 pulse({vdd} 0 0.306n 20p 20p 431p 1n)
* shortest pulse: a 1 GHz clock (50% crossings at 0.21 and 0.71 ns + k ns) that switches to a copy
* 80 or 60 ps later and back, each switch where both are high (km1, km3) or both low (km2, km4):
* km1 high 420 ps at 24.3 ns, km2 low 440 ps at 24.8 ns, km3 high 440 ps, km4 low 420 ps; every
* other pulse 500 ps or more.
Vkp0 kp0 0 pulse(0 {vdd} 0.2n 20p 20p 480p 1n)
Vkp6 kp6 0 pulse(0 {vdd} 0.26n 20p 20p 480p 1n)
Vkp8 kp8 0 pulse(0 {vdd} 0.28n 20p 20p 480p 1n)
Bkm1 km1 0 v = (time < 18.5n) ? v(kp0) : ((time < 24.5n) ? v(kp8) : v(kp0))
Bkm2 km2 0 v = (time < 18.95n) ? v(kp0) : ((time < 24.95n) ? v(kp6) : v(kp0))
Bkm3 km3 0 v = (time < 18.5n) ? v(kp0) : ((time < 24.5n) ? v(kp6) : v(kp0))
Bkm4 km4 0 v = (time < 18.95n) ? v(kp0) : ((time < 24.95n) ? v(kp8) : v(kp0))

.control
op
ac lin 1 1e9 1e9
let yin = i(vac) / v(inp)
let cin = abs(imag(yin)) / (2*pi*1e9) * 1e15
let clkbuf_cin_ff = cin
print clkbuf_cin_ff
save v(vdd) v(ck) v(ckb) v(ck500) v(ck250) v(ck125) i(Vdd)
save v(ka1) v(kb1) v(ka2) v(kb2) v(km1) v(km2) v(km3) v(km4)
tran 5p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = vsup/2
* --- duty and skew over 6 cycles from 6.9 ns (steady state, before the phase steps): ck/ckb
* (p = 0) and the check pairs ka1/kb1, ka2/kb2 (p = 1, 2) by the same lines. A crossing that is
* not found, or edges out of order, marks the pair bad (no figure).
let bad = 0
foreach p 0 1 2
  if $p = 0
    set sa = ck
    set sb = ckb
  end
  if $p = 1
    set sa = ka1
    set sb = kb1
  end
  if $p = 2
    set sa = ka2
    set sb = kb2
  end
  let wduty = 0
  let wskew = 0
  foreach n 1 2 3 4 5 6 7
    meas tran cr$p$n when v($sa)=$&vh rise=$n td=6.9n
  end
  foreach n 1 2 3 4 5 6
    meas tran cf$p$n when v($sa)=$&vh fall=$n td=6.9n
    meas tran bf$p$n when v($sb)=$&vh fall=$n td=6.9n
    meas tran br$p$n when v($sb)=$&vh rise=$n td=6.9n
  end
  let per = -1
  set k1 = 1
  set k7 = 7
  let per = (cr$p$k7 - cr$p$k1)/6
  if per le 0
    let bad = 1
  end
  foreach n 1 2 3 4 5 6
    let okc = 0
    let okc = (cr$p$n gt 0) * (cf$p$n gt 0) * (bf$p$n gt 0) * (br$p$n gt 0)
    if okc lt 0.5
      let bad = 1
    end
    let hi = cf$p$n - cr$p$n
    if hi lt 0
      let hi = hi + per
    end
    let de = abs(hi/per - 0.5) * 100
    if de gt wduty
      let wduty = de
    end
    let sk1 = abs(cr$p$n - bf$p$n) * 1e12
    let sk2 = abs(cf$p$n - br$p$n) * 1e12
    if sk1 gt wskew
      let wskew = sk1
    end
    if sk2 gt wskew
      let wskew = sk2
    end
  end
  let duty$p = wduty
  let skew$p = wskew
end
* the check pairs: ka high 470 ps of 1 ns (3.0%), skew 13 ps on the first edge pair (p = 1) and
* on the second (p = 2), the other pair 6 ps
if abs(duty1 - 3) gt 0.05
  let bad = 1
end
if abs(duty2 - 3) gt 0.05
  let bad = 1
end
if abs(skew1 - 13) gt 0.2
  let bad = 1
end
if abs(skew2 - 13) gt 0.2
  let bad = 1
end
let ck_duty_check_pct = duty1
let ck_skew_check_ps = skew2
let dutyd = duty0
let skewd = skew0
print cr01 bf01 cf01 br01
* --- current and dividers, with their measurement check: after the transient, vectors built with
* let on its time axis (no source in the circuit, so the bench's time steps are untouched) go
* through the same lines first:
*   set 1: a supply current of -1e5 A/s * t (mean 1.05 mA over 6.5..14.5 ns); an ideal 1 GHz
*     clock (rising 50% at 0.3 + k ns, 40 ps ramps) and a 3-bit counter of its edges from
*     k = 4, low before: bit 0 as ck500 230 ps after the edge, bit 1 as ck250 260 ps, bit 2 as
*     ck125 290 ps. Answers: 1.05 mA, reset levels 0, periods 2, 4, 8 ns, delays 230, 260,
*     290 ps (0.5 ps), div_ok = 1;
*   set 2: the same with ck500 and ck250 exchanged: div_ok must be 0.
* A wrong answer prints clk_buf_measurement_failed = 1 and not clkbuf_ma, div_ok or the delays.
let ku = time - 1e-9*floor(time/1e-9)
let xa = (ku - 0.28e-9)/40e-12
let xb = (ku - 0.78e-9)/40e-12
let kck = vsup*((abs(xa) - abs(xa - 1) + 1)/2 - (abs(xb) - abs(xb - 1) + 1)/2)
foreach b 0 1 2
  if $b eq 0
    set kn = kd500
    let kdl = 230e-12
  end
  if $b eq 1
    set kn = kd250
    let kdl = 260e-12
  end
  if $b eq 2
    set kn = kd125
    let kdl = 290e-12
  end
* x: the counter's ramps start at whole x (edge k = 4 at x = 0), their 50% 20 ps later; n the count
* after the ramp, np before it, neither below 0
  let x = (time - 4.3e-9 - kdl + 20e-12)/1e-9
  let np = floor(x)
  let n = np + 1
  let n = (n + abs(n))/2
  let np = (np + abs(np))/2
  let bn = floor(n/2^$b) - 2*floor(n/2^($b+1))
  let bp = floor(np/2^$b) - 2*floor(np/2^($b+1))
  let xr = 25*(x - floor(x))
  let $kn = vsup*(bp + (bn - bp)*(abs(xr) - abs(xr - 1) + 1)/2)
end
let kid = -1e5*time
let dbad = 0
* sets: 1 known, 2 known with ck500 and ck250 exchanged, 0 the bench; the same lines for each
foreach set 1 2 0
  if $set eq 1
    set pf = k
    set sid = kid
    set sck = kck
    set s5 = kd500
    set s25 = kd250
    set s125 = kd125
  end
  if $set eq 2
    set pf = x
    set sid = kid
    set sck = kck
    set s5 = kd250
    set s25 = kd500
    set s125 = kd125
  end
  if $set eq 0
    set pf = ""
    set sid = "i(Vdd)"
    set sck = "v(ck)"
    set s5 = "v(ck500)"
    set s25 = "v(ck250)"
    set s125 = "v(ck125)"
  end
* --- current (8 ns = one ck125 period, before the first step)
  meas tran {$pf}ivdd avg $sid from=6.5n to=14.5n
  let clkbuf_ma = -{$pf}ivdd * 1e3
* --- dividers: held low in reset, then periods of 2, 4, 8 ns, and delay from the ck edge
  let r5 = vsup
  let r25 = vsup
  let r125 = vsup
  meas tran {$pf}rst500 max $s5 from=1n to=3.3n
  meas tran {$pf}rst250 max $s25 from=1n to=3.3n
  meas tran {$pf}rst125 max $s125 from=1n to=3.3n
  let r5 = {$pf}rst500
  let r25 = {$pf}rst250
  let r125 = {$pf}rst125
  meas tran {$pf}per500 trig $s5 val=$&vh rise=1 td=4n targ $s5 val=$&vh rise=2 td=4n
  meas tran {$pf}per250 trig $s25 val=$&vh rise=1 td=4n targ $s25 val=$&vh rise=2 td=4n
  meas tran {$pf}per125 trig $s125 val=$&vh rise=1 td=4n targ $s125 val=$&vh rise=2 td=4n
* a synchronous counter: ck125 rises on the ck edge on which ck250 and ck500 fall; each delay is
* from that ck rising edge (the last ck rise at least 0.2 ns before ck125's rise)
  meas tran {$pf}t125 when $s125=$&vh rise=1 td=4n
  let tw = {$pf}t125 - 0.5n
  meas tran {$pf}t250 when $s25=$&vh fall=1 td=$&tw
  meas tran {$pf}t500 when $s5=$&vh fall=1 td=$&tw
  let tck = {$pf}t125 - 1.2n
  meas tran {$pf}tckr when $sck=$&vh rise=1 td=$&tck
  let d500_ps = -1
  let d250_ps = -1
  let d125_ps = -1
  let d500_ps = ({$pf}t500 - {$pf}tckr)*1e12
  let d250_ps = ({$pf}t250 - {$pf}tckr)*1e12
  let d125_ps = ({$pf}t125 - {$pf}tckr)*1e12
  let p5 = 0
  let p25 = 0
  let p125 = 0
  let p5 = {$pf}per500
  let p25 = {$pf}per250
  let p125 = {$pf}per125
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
  if $set eq 1
    let dbad = dbad + (abs(clkbuf_ma - 1.05) gt 0.001) + (abs(p5 - 2n) gt 0.5p)
    let dbad = dbad + (abs(p25 - 4n) gt 0.5p) + (abs(p125 - 8n) gt 0.5p) + (r5 ne 0) + (r25 ne 0) + (r125 ne 0)
    let dbad = dbad + (abs(d500_ps - 230) gt 0.5) + (abs(d250_ps - 260) gt 0.5) + (abs(d125_ps - 290) gt 0.5)
    let dbad = dbad + (div_ok ne 1)
  end
  if $set eq 2
    let dbad = dbad + (div_ok ne 0)
  end
end
if dbad gt 0
  echo clk_buf_measurement_failed = 1
else
  print clkbuf_ma
  print d500_ps d250_ps d125_ps
  print div_ok
end
* --- DR5: shortest pulse of every clock output from 16 ns to 33 ns (both phase steps inside).
* r(n), f(n): the n-th rising and falling crossings after 16 ns; q(n), g(n): the n-th after the
* first rise and the first fall, i.e. r(n+1) and f(n+1). The pulses are |f(n)-r(n)| and the
* lesser of |r(n+1)-f(n)| and |f(n+1)-r(n)| (the greater spans a whole period). Counts fit 17 ns:
* 15 cycles of ck and ckb, 7 of ck500, 3 of ck250, 1 of ck125; a failed measure leaves a 0 ps
* pulse, which fails DR5.
foreach sig ck ckb km1 km2 km3 km4
  let mps = 1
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
    if w1 lt mps
      let mps = w1
    end
    if w2 lt mps
      let mps = w2
    end
  end
  let mp_$sig = mps
end
foreach sig ck500
  let mps = 1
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
    if w1 lt mps
      let mps = w1
    end
    if w2 lt mps
      let mps = w2
    end
  end
  let mp_$sig = mps
end
foreach sig ck250
  let mps = 1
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
    if w1 lt mps
      let mps = w1
    end
    if w2 lt mps
      let mps = w2
    end
  end
  let mp_$sig = mps
end
foreach sig ck125
  let mps = 1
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
    if w1 lt mps
      let mps = w1
    end
    if w2 lt mps
      let mps = w2
    end
  end
  let mp_$sig = mps
end
let minp = mp_ck
foreach sig ckb ck500 ck250 ck125
  if mp_$sig lt minp
    let minp = mp_$sig
  end
end
* the check signals: shortest pulses 420 ps high (km1), 440 ps low (km2), 440 ps high (km3),
* 420 ps low (km4); the pairs km1/km2 and km3/km4 hold their shorter pulse in either order
let chka = mp_km1
if mp_km2 lt chka
  let chka = mp_km2
end
let chkb = mp_km3
if mp_km4 lt chkb
  let chkb = mp_km4
end
if abs(mp_km1*1e12 - 420) gt 1
  let bad = 1
end
if abs(mp_km2*1e12 - 440) gt 1
  let bad = 1
end
if abs(mp_km3*1e12 - 440) gt 1
  let bad = 1
end
if abs(mp_km4*1e12 - 420) gt 1
  let bad = 1
end
if abs(chka*1e12 - 420) gt 1
  let bad = 1
end
if abs(chkb*1e12 - 420) gt 1
  let bad = 1
end
let min_pulse_ps = minp*1e12
let min_pulse_check_ps = chkb*1e12
* the figures that the checks cover are printed only when every check gave its known answer
if bad gt 0.5
  echo clk_buf_measurement_failed = 1
else
  let ck_duty_err_pct = dutyd
  let ck_skew_ps = skewd
  print ck_duty_check_pct ck_skew_check_ps min_pulse_check_ps
  print ck_duty_err_pct ck_skew_ps min_pulse_ps
end
.endc
.end
