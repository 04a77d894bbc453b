demux bench: bit order of w[7:0] and e[3:0], and the slicer-output timing window that passes
* clk_buf (instantiated) makes ck, ckb, ck500, ck250 from a 1 GHz differential clock as clk_dly
* gives it (CM 1.42 V, 0.4 V pp diff, 50 ps edges, 500 ohm per side); ck carries the even and
* error slicers' clock inputs, ckb the odd one's, each stood in for by the gates of one slicer's
* clock input (cells/slicer.spice: tail nfet W=16, reset and equaliser pfets W=10 in all, 3 fF of
* wire; the dummy in cells/clk_buf.spice is the same), and the lane's 20 fF of wire on ck and ckb.
* (benches/clk_buf.sp, where ck/ckb timing is judged, hangs the real slicers there; here, with
* the slicers' regeneration in every step, a demux run at tt passed 12 CPU-minutes unfinished.)
* rstb is low until 2.3 ns.
* Data: PRBS7 (x^7+x^6+1, all-ones seed) bits d[n]; qe carries d[2k+30] after ck edge k, qo
* carries d[2k+31] after ckb edge k+1/2, qx carries d[150+k] after ck edge k (offsets chosen so
* that each stream changes at least 3 times in bits 3..8, which the margin runs read), as the slicers' SR latches
* give them: each changes tq after its clock edge (50% points; a 40 ps ramp through 1 kohm into
* the demux pin's wire). Pe, Po, Px hold 48 bits of each stream, bit k = floor(P/2^k) mod 2
* (generated once from the recurrence above and typed in).
* Nominal run (tq = 200 ps, the middle of the slicers' 150-250 ps): a word is read on each
* ck250 falling edge (the edge the lane samples on) from 11 ns, 3 words. The ck edge kc that
* loaded it is the ck rising edge 2 ns before that ck250 edge, and then
*   w(2m) = qe bit kc-6+m, w(2m+1) = qo bit kc-6+m, e(m) = qx bit kc-6+m, m = 0..3 (w0 oldest).
* Each word is read 1 ns before, at, and 1 ns after that ck250 falling edge and must match all
* three times (the lane's sampling window). A measure that fails counts as an error.
* Prints demux_ma (the demux's supply current over three words, on its own supply), demux_errors, demux_words, qe_delay_ps (the data timing as measured), retime_slack_ps (the ckbi samples e0q and x0q
* arriving before cki falls, which closes the latches that carry them into the cki chains; the
* latch's setup comes off it).
* Margin runs: 3-step bisections of the latest tq that passes (start bracket 250..750 ps) and the
* earliest (-550..150 ps), each a 10.4 ns run that reads the first sampling stages E0, X0 (on ckbi)
* at ck edges 3..8 + 0.6 ns and O0 (on cki) at ck edges 3..8 + 1.1 ns, when they hold qe, qx and qo
* bit k-1 (E0 and X0 take bit k-1 at ckb edge k-1/2 and show it ~0.4-0.8 ns later; O0 takes bit k-1
* at ck edge k and shows it ~0.5-0.9 ns later, ff_cold to ss / 1.71 V / -40 C).
* demux_setup_ps = latest passing tq - 250 ps; demux_hold_ps = 150 ps - earliest passing tq;
* resolution 62 and 88 ps, rounded toward the smaller margin; no passing step leaves 0.
* Run 0 (3 ns) finds clk_buf's delay dck so that tq is counted from the real ck edge.
* Measurement check: the word-reading lines and the bisection (with its reading lines) first take
* known sets built with let on run 1's time axis (see there): words in order and reversed, and
* stand-in first stages with a known setup and hold limit and with none. A wrong answer prints
* demux_measurement_failed = 1 and not demux_errors, demux_setup_ps or demux_hold_ps.
* the kit's standard cells (sky130_fd_sc_hd) are supplied by signoff, which reads the cells instanced here
.include ../cells/clk_buf.spice
.include ../cells/demux.spice
.param cm=1.42 amp=0.1
.param dck=300p tq=200p
.param Pe=26160218628742 Po=257946561572715 Px=123962809143060
* ck edge 0 is the input's differential crossing at 0.225 ns plus clk_buf's delay dck
.param tck0={0.225n + dck}
.func bit(P, k) {floor(P/pow(2,k)) - 2*floor(P/pow(2,k+1))}
* a 40 ps ramp from the previous bit to bit floor(x), starting 20 ps before the 50% point
.func ramp(P, x) {bit(P,floor(x)-1) + (bit(P,floor(x)) - bit(P,floor(x)-1))*min((x-floor(x))*25,1)}

* one slicer's clock input (cells/slicer.spice): clocked tail nfet W=16 nf=8, reset and
* equaliser pfets W=10 in all (here one pfet nf=5), its ~20 um clk wire
.subckt slicer_ck clk vdd vss
XMn vss clk vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64
XMp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
Cw clk vss 3f
.ends slicer_ck

Vdd vdd 0 {vdd}
Vpa pa 0 pulse(-1 1 0.2n 50p 50p 450p 1n)
Bp sp 0 v = {cm} + {amp}*v(pa)
Bn sn 0 v = {cm} - {amp}*v(pa)
Rp sp inp 500
Rn sn inn 500
Vr r0 0 pwl(0 0 2.3n 0 2.35n {vdd})
Rr r0 rstb 1k
Xcb inp inn rstb ck ckb ck500 ck250 ck125 vdd 0 clk_buf
* the slicers' clock inputs
Xse ck vdd 0 slicer_ck
Xsx ck vdd 0 slicer_ck
Xso ckb vdd 0 slicer_ck
Cw_ck ck 0 20f
Cw_ckb ckb 0 20f

* slicer outputs
Be qes 0 v = {vdd} * ramp({Pe}, (time - {tck0} - {tq} + 20p)/1n)
Bo qos 0 v = {vdd} * ramp({Po}, (time - {tck0} - 500p - {tq} + 20p)/1n)
Bx qxs 0 v = {vdd} * ramp({Px}, (time - {tck0} - {tq} + 20p)/1n)
Rqe qes qe 1k
Rqo qos qo 1k
Rqx qxs qx 1k

* the demux on its own supply (vddm): demux_ma is its current alone, the charging of its output wires
* included
Vddm vddm 0 {vdd}
Xdm qe qo qx ck ckb ck500 ck250 rstb w7 w6 w5 w4 w3 w2 w1 w0 e3 e2 e1 e0 vddm 0 demux

* KLU and device bypass (the runs' figures against the deck without them, below)
.options klu bypass=1

.control
save v(vdd) i(Vddm) v(ck) v(ck250) v(qe) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(e0) v(e1) v(e2) v(e3)
save v(xdm.e0q) v(xdm.o0q) v(xdm.x0q) v(xdm.cki)
* cross-run state lives in control variables (vectors belong to one run's plot)
* (the pattern words are retyped after each run: a control variable keeps 6 digits)
* Steps of at most 20 ps in every run (without a tmax ngspice caps the step at tstep, 5 ps). Cost
* (schematic, hand runs of signoff's deck, a shared 8-core machine at a load of 8-10): 186 / 244
* CPU-s at tt / ff_cold against ~370 at tt with 5 ps. Against the 5 ps runs (signoff run of the CI
* of 860374e, same cells): errors 0 and demux_setup_ps / demux_hold_ps 250 / 350 (tt) and 250 / 437.5
* (ff_cold) the same; clk_buf's delay dck 1.3 / 1.2 ps later, qe_delay_ps 0.2 / 0.3 ps, retime_slack_ps
* 2.0 / 3.8 ps less: a fiftieth of the bisections' 62 / 88 ps resolution (ss_hot not run by hand).
* KLU and device bypass (.options above) against the same deck without them (cells of 8406bf3,
* signoff's deck run by hand with its start-up file, one thread, a shared 8-core machine at a load of
* 22-30): at tt 186 against 207 CPU-s (bypass alone 189; bypass with 40 ps steps 182), errors 0 and
* demux_setup_ps / demux_hold_ps 250 / 350 at tt and ss_hot and 250 / 437.5 at ff_cold as without
* them, dck within 0.03 ps, qe_delay_ps and retime_slack_ps within 0.05 ps, demux_ma within 0.01%
* (at ss_hot 169 and at ff_cold 214 CPU-s; without them there only signoff sim runs at another
* moment of the load, 229 and 319, not a like-for-like pair). 40 ps steps moved dck by 2.6 ps and
* qe_delay_ps by 1.5 ps at tt for 4% less: not kept. Most of a run is the kit's cells of clk_buf and the demux (7,555 equations; a
* 9.8 ns margin run ~630 time points, two thirds of its time in loading the devices).
* --- run 0: clk_buf's delay from the input crossing to ck
tran 5p 3n 0 20p
meas tran vsup avg v(vdd) from=0.5n to=1n
let vhv = vsup/2
set vh = $&vhv
meas tran tck2 when v(ck)=$&vhv rise=1 td=2.225n
let dckv = tck2 - 2.225n
let tck0v = 0.225n + dckv
set tck0 = $&tck0v
print dckv
alterparam dck = $&dckv
* --- run 1: nominal timing, words
alterparam tq = 200p
reset
tran 5p 23.5n 0 20p
let Pev = 26160218628742
let Pov = 257946561572715
let Pxv = 123962809143060
* the reading lines first take two known sets, vectors built with let on this run's time axis (no
* source in the circuit, so the bench's time steps are untouched): a ck250 falling at
* tck0 + 11.5 ns + 4j ns and words that hold, between its rising edges, the bits the lines expect
* (kc = 9 + 4j): set 1, in order (0 errors); set 2, each word reversed (w0 newest, e0 last:
* 54 errors); set 0 is the bench
let kvd = 2*$vh
let kf0 = $tck0 + 11.5e-9
let kv = time - kf0 + 3e-9 - 4e-9*floor((time - kf0 + 3e-9)/4e-9)
let xa = (kv - 1e-9 + 20e-12)/40e-12
let xb = (kv - 3e-9 + 20e-12)/40e-12
let kck250 = kvd*((abs(xa) - abs(xa - 1) + 1)/2 - (abs(xb) - abs(xb - 1) + 1)/2)
let kw = 9 + 4*floor((time - kf0 + 2e-9)/4e-9)
foreach m 0 1 2 3
  let kb = kw - 6 + $m
  let ev = 2*$m
  let od = 2*$m + 1
  let re = 7 - 2*$m
  let ro = 6 - 2*$m
  let rx = 3 - $m
  let kaw$&ev = kvd*(floor(Pev/2^kb) - 2*floor(Pev/2^(kb+1)))
  let kaw$&od = kvd*(floor(Pov/2^kb) - 2*floor(Pov/2^(kb+1)))
  let kae$m = kvd*(floor(Pxv/2^kb) - 2*floor(Pxv/2^(kb+1)))
  let kbw$&re = kaw$&ev
  let kbw$&ro = kaw$&od
  let kbe$&rx = kae$m
end
foreach i 0 1 2 3 4 5 6 7
  let dw$i = v(w$i)
end
foreach i 0 1 2 3
  let de$i = v(e$i)
end
let kbad = 0
foreach set 1 2 0
  if $set eq 0
    set pf = ""
    set sc = "v(ck250)"
    set sw = dw
    set se = de
  else
    if $set eq 1
      set pf = a
    else
      set pf = b
    end
    set sc = kck250
    set sw = k{$pf}w
    set se = k{$pf}e
  end
  let nerr = 0
  let nwd = 0
  foreach j 1 2 3
    meas tran {$pf}ts$j when $sc=$vh fall=$j td=11n
    let tsj = {$pf}ts$j
    let kc = floor((tsj - 2n - $tck0)/1n)
    foreach d 1 2 3
      let tsd = tsj + ($d - 2)*1n
      let m = 0
      foreach i 0 2 4 6
        meas tran {$pf}w$j$d$i find {$sw}{$i} at=$&tsd
        let got = -1
        let got = {$pf}w$j$d$i gt $vh
        let k = kc - 6 + m
        let xb = floor(Pev/2^k) - 2*floor(Pev/2^(k+1))
        if got ne xb
          let nerr = nerr + 1
        end
        let m = m + 1
      end
      let m = 0
      foreach i 1 3 5 7
        meas tran {$pf}w$j$d$i find {$sw}{$i} at=$&tsd
        let got = -1
        let got = {$pf}w$j$d$i gt $vh
        let k = kc - 6 + m
        let xb = floor(Pov/2^k) - 2*floor(Pov/2^(k+1))
        if got ne xb
          let nerr = nerr + 1
        end
        let m = m + 1
      end
      foreach i 0 1 2 3
        meas tran {$pf}e$j$d$i find {$se}{$i} at=$&tsd
        let got = -1
        let got = {$pf}e$j$d$i gt $vh
        let k = kc - 6 + $i
        let xb = floor(Pxv/2^k) - 2*floor(Pxv/2^(k+1))
        if got ne xb
          let nerr = nerr + 1
        end
      end
    end
    let nwd = nwd + 1
  end
  if $set eq 1
    let kbad = kbad + (nerr ne 0) + (nwd ne 3)
  end
  if $set eq 2
    let kbad = kbad + (nerr ne 54)
  end
end
set kbadw = "$&kbad"
let demux_errors = nerr
let demux_words = nwd
* data timing as measured: qe's first change after 11 ns against the ck edge before it
meas tran tqe1 when v(qe)=$vh cross=1 td=11n
let tckq = tqe1 - 0.7n
meas tran tckb1 when v(ck)=$vh rise=1 td=$&tckq
let qe_delay_ps = 0
let qe_delay_ps = (tqe1 - tckb1)*1e12
* ckbi-to-cki path: a change of e0q / x0q and the cki falling edge after it (the latches close)
meas tran tq1 when v(xdm.e0q)=$vh cross=1 td=11n
meas tran tci1 when v(xdm.cki)=$vh fall=1 td=$&tq1
meas tran tx1 when v(xdm.x0q)=$vh cross=1 td=11n
meas tran tci2 when v(xdm.cki)=$vh fall=1 td=$&tx1
let sl1 = 0
let sl2 = 0
let sl1 = tci1 - tq1
let sl2 = tci2 - tx1
let retime_slack_ps = sl1*1e12
if sl2 lt sl1
  let retime_slack_ps = sl2*1e12
end
if $kbadw gt 0
  echo demux_measurement_failed = 1
  print demux_words qe_delay_ps retime_slack_ps
else
  print demux_errors demux_words qe_delay_ps retime_slack_ps
end
* supply current over three words (12 ns, PRBS data on every input)
meas tran idm avg i(Vddm) from=11n to=23n
let demux_ma = -idm*1e3
print demux_ma
set demux_errors = $&demux_errors
set demux_words = $&demux_words
* --- margin runs: bisection, 3 steps a side. The same lines first take two known sets without a
* transient, on run 1's time axis: stand-ins for E0, O0, X0 that hold bit k-1 after ck edge k when
* H <= tq <= S, bit k-2 (the previous, a setup miss) when tq > S and bit k (a hold miss) when
* tq < H: set 1, S = 600 ps, H = -300 ps: setup 312.5 ps, hold 437.5 ps (steps 500 pass,
* 625 fail, 562.5 pass; -200 pass, -375 fail, -287.5 pass); set 2, no tq passes: 0 and 0.
* Set 0 is the bench.
set kbadm = 0
foreach set 1 2 0
  set slo = 250e-12
  set shi = 750e-12
  set hlo = -550e-12
  set hhi = 150e-12
  set spass = 0
  set hpass = 0
  if $set eq 1
    set ks = 600e-12
    set kh = -300e-12
  end
  if $set eq 2
    set ks = -1e-9
    set kh = -1e-9
  end
  foreach r 1 2 3 4 5 6
    if $r le 3
      let tqv = ($slo + $shi)/2
    else
      let tqv = ($hlo + $hhi)/2
    end
    set tqs = $&tqv
    if $set eq 0
      alterparam tq = $&tqv
      reset
      tran 5p 10.4n 0 20p
      set pf = ""
      set s0 = "v(xdm.e0q)"
      set s1 = "v(xdm.o0q)"
      set s2 = "v(xdm.x0q)"
    else
      set pf = k$set
      let kl = floor((time - $tck0)/1n - 0.5) - 1 - (tqv gt $ks) + (tqv lt $kh)
      let ke0q = 2*$vh*(floor(26160218628742/2^kl) - 2*floor(26160218628742/2^(kl+1)))
      let ko0q = 2*$vh*(floor(257946561572715/2^kl) - 2*floor(257946561572715/2^(kl+1)))
      let kx0q = 2*$vh*(floor(123962809143060/2^kl) - 2*floor(123962809143060/2^(kl+1)))
      set s0 = ke0q
      set s1 = ko0q
      set s2 = kx0q
    end
    let Pev = 26160218628742
    let Pov = 257946561572715
    let Pxv = 123962809143060
    let nerr = 0
    foreach k 3 4 5 6 7 8
      let tsv = $tck0 + $k*1n + 0.6n
      let tso = $tck0 + $k*1n + 1.1n
      meas tran {$pf}se$r$k find $s0 at=$&tsv
      meas tran {$pf}so$r$k find $s1 at=$&tso
      meas tran {$pf}sx$r$k find $s2 at=$&tsv
      let kb = $k - 1
      let xe = floor(Pev/2^kb) - 2*floor(Pev/2^(kb+1))
      let xo = floor(Pov/2^kb) - 2*floor(Pov/2^(kb+1))
      let xx = floor(Pxv/2^kb) - 2*floor(Pxv/2^(kb+1))
      let gve = -1
      let gvo = -1
      let gvx = -1
      let gve = {$pf}se$r$k gt $vh
      let gvo = {$pf}so$r$k gt $vh
      let gvx = {$pf}sx$r$k gt $vh
      if gve ne xe
        let nerr = nerr + 1
      end
      if gvo ne xo
        let nerr = nerr + 1
      end
      if gvx ne xx
        let nerr = nerr + 1
      end
    end
    if $set eq 0
      echo margin run $r tq $tqs errors $&nerr
    else
      echo margin check $set run $r tq $tqs errors $&nerr
    end
    if $r le 3
      if nerr = 0
        set slo = $tqs
        set spass = 1
      else
        set shi = $tqs
      end
    else
      if nerr = 0
        set hhi = $tqs
        set hpass = 1
      else
        set hlo = $tqs
      end
    end
  end
  let demux_setup_ps = 0
  let demux_hold_ps = 0
  if $spass gt 0
    let demux_setup_ps = ($slo - 250e-12)*1e12
  end
  if $hpass gt 0
    let demux_hold_ps = (150e-12 - $hhi)*1e12
  end
  if $set eq 1
    let kbm = (abs(demux_setup_ps - 312.5) gt 0.01) + (abs(demux_hold_ps - 437.5) gt 0.01)
    set kbadm = "$&kbm"
  end
  if $set eq 2
    let kbm = $kbadm + (demux_setup_ps ne 0) + (demux_hold_ps ne 0) + $spass + $hpass
    set kbadm = "$&kbm"
  end
end
let demux_errors = $demux_errors
let demux_words = $demux_words
if $kbadw + $kbadm gt 0
  echo demux_measurement_failed = 1
  print demux_words
else
  print demux_errors demux_words demux_setup_ps demux_hold_ps
end
.endc
.end
