slicer: three slicers on one summing node (even on ck, odd on ckb, error on ck against the ladder)
* Device under test: the even slicer Xe (its own supply Vdut). The odd and error slicers are there
* because the lane hangs all three on sump/sumn: their input load and kickback are counted.
* Summing node: each side is modelled as its Thevenin source behind 480 ohm of kit poly
* (res_high_po w=2 l=1.8, the high end of the summer's 250-500 ohm) and 206 fF of MIM.
* vcms from bias_gen (cells/bias_gen.spice), as in the lane. Data slicers tie thp = thn = vcms and
* es = vss; the error slicer's es comes from a static source (Ves), 0 in the first run and VDD in
* the second (its '0' test, DR20: e = 1 when -(sump-sumn) > thp-thn).
* Clock: 40 ps edge sources into kit inverters (nfet 6 / pfet 12, a clk_buf-like output stage).
* Loads: q and qb of each slicer drive one sky130_fd_sc_hd__dfxtp_1 D pin (its CLK held low).
* Input sequence (differential mV, value k sampled by ck at t_k = 1 ns + k ns, changed 250 ps
* after each ck sample, as the 2 Gb/s data changes between the even and odd samples):
*   k:  0   1   2   3    4    5    6   7  8  9 10 11  12  13  14
*      -20 +5 +20  -5 -100 +100 -100  -5 +5 +5 +5 +50 +20 -50 -20
* Ladder code 3 (thp - thn ~ 32-37 mV over the corners) for the error slicer.
* First run (es = 0): clk-to-q, kickback, the decisions of all three slicers (slicer_ok).
* Second run (es = 1): the error slicer's decisions with its inputs reversed, the even slicer's
* again (es_ok = 1 when all are right), and the kickback in that state (kickback_es1_mv).
* Measurement check in both runs: the clock-to-q, decision and kickback lines first take known sets
* (see .control); a wrong answer prints slicer_measurement_failed = 1 and not the figures they cover.
.include ../cells/slicer.spice
.include ../cells/ladder.spice
.include ../cells/bias_gen.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd  vdd 0 {vdd}
Vdut vddut 0 {vdd}
Vss  vss 0 0
Xbg vbn vcas vcm vcms vdd vss bias_gen
* summing node model (see header)
Vsp srcp vcms AC 0.5 PWL(
+ 0p -10m 1250p -10m 1280p 2.5m 2250p 2.5m 2280p 10m 3250p 10m 3280p -2.5m 4250p -2.5m
+ 4280p -50m 5250p -50m 5280p 50m 6250p 50m 6280p -50m 7250p -50m 7280p -2.5m 8250p -2.5m
+ 8280p 2.5m 9250p 2.5m 9280p 2.5m 10250p 2.5m 10280p 2.5m 11250p 2.5m 11280p 25m 12250p 25m
+ 12280p 10m 13250p 10m 13280p -25m 14250p -25m 14280p -10m)
Vsn srcn vcms AC -0.5 PWL(
+ 0p 10m 1250p 10m 1280p -2.5m 2250p -2.5m 2280p -10m 3250p -10m 3280p 2.5m 4250p 2.5m
+ 4280p 50m 5250p 50m 5280p -50m 6250p -50m 6280p 50m 7250p 50m 7280p 2.5m 8250p 2.5m
+ 8280p -2.5m 9250p -2.5m 9280p -2.5m 10250p -2.5m 10280p -2.5m 11250p -2.5m 11280p -25m
+ 12250p -25m 12280p -10m 13250p -10m 13280p 25m 14250p 25m 14280p 10m)
XRp srcp sump vss sky130_fd_pr__res_high_po w=2 l=1.8
XRn srcn sumn vss sky130_fd_pr__res_high_po w=2 l=1.8
XCp sump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCn sumn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* clocks: ck rises at ~1 ns + k ns, ckb at ~0.5 ns + k ns
Vck  cki  vss PULSE(0 {vdd} 0.48n 40p 40p 460p 1n)
Vckb ckbi vss PULSE({vdd} 0 0.48n 40p 40p 460p 1n)
XMn1 ck  cki  vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp1 ck  cki  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMn2 ckb ckbi vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp2 ckb ckbi vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ladder at code 3 for the error slicer
XL vss vss vss vdd vdd thp thn vcms vdd vss ladder
* slicers; Vie is a 0 V probe for the DUT's input current (input capacitance)
Vie sump inpe 0
Xe inpe sumn vcms vcms vss ck qe qeb vddut vss slicer
Xo sump sumn vcms vcms vss ckb qo qob vdd vss slicer
* the error slicer's input reversal, static (altered between the two runs)
Ves esx 0 0
Xx sump sumn thp thn esx ck qx qxb vdd vss slicer
* demux first-flop D loads
XF1 vss qe  vss vss vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
XF2 vss qeb vss vss vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
XF3 vss qo  vss vss vdd vdd f3 sky130_fd_sc_hd__dfxtp_1
XF4 vss qob vss vss vdd vdd f4 sky130_fd_sc_hd__dfxtp_1
XF5 vss qx  vss vss vdd vdd f5 sky130_fd_sc_hd__dfxtp_1
XF6 vss qxb vss vss vdd vdd f6 sky130_fd_sc_hd__dfxtp_1
.control
* Two transient runs, r = 1 (es = 0) and r = 2 (es = 1); the decision and kickback lines are the
* same lines in both, and in each run they, and the clock-to-q lines in run 1, first take known
* sets, vectors built with let on the run's own time axis (no source in the circuit, so the
* bench's time steps are untouched):
*   clock to q (run 1): an ideal clock rising at k ns and a q that rises A ps after 2 ns, falls B
*     ps after 4 ns, rises D after 6 ns, falls E after 7 ns and rises C after 9 ns, with
*     (A, B, C) = (190, 150, 170), (150, 190, 170), (150, 170, 190) and (D, E) = (120, 140),
*     (140, 120), (120, 140): slicer_clk_q_ps 190, slicer_cq_min_ps 120 and slicer_q_valid_ps 930
*     in every order;
*   decisions: q stand-ins holding the expected bits (0 errors), then with the even and error
*     slicers' q exchanged (12 errors in run 1, 22 in run 2);
*   kickback: node-minus-source pairs with +0.9/-0.3 mV on one side and +0.2/-0.7 mV on the other
*     inside the 9.0-11.2 ns window and 5 / -4 mV outside it, each side in turn and each sign in
*     turn: kickback 0.9 mV and differential 0.9 mV every time.
* A wrong answer prints slicer_measurement_failed = 1 and none of that run's figures that the
* checks cover (slicer_clk_q_ps, slicer_ok, kickback_mv in run 1; es_ok, kickback_es1_mv in run 2).
compose expe values 0 1 1 0 0 1 0 0 1 1 1 1 1 0 0
compose expx values 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0
compose expe2 values 0 1 1 0 0 1 0 0 1 1 1 1 1 0 0
compose expx2 values 0 0 0 0 1 0 1 0 0 0 0 0 0 1 0
set expp = "$curplot"
foreach r 1 2
  if $r eq 1
    set rs = ""
    set r2 = ""
    set vn = vddv
* the expected bits as numbers (bit k = decision k): even 7974, error 2080 (8272 with es = 1),
* odd (read at k = 4, 5, 6, 11) 2080; exchanged even and error q give this many errors
    set ee = expe
    set ex = expx
    set nxs = 2080
    set nwr = 12
  else
* ---- second run: the error slicer's inputs reversed (es = 1)
    alter ves dc = $vdds
    set rs = r
    set r2 = 2
    set vn = vddw
    set ee = expe2
    set ex = expx2
    set nxs = 8272
    set nwr = 22
  end
  tran 1p 16n
  meas tran $vn find v(vdd) at=0.5n
  let vh = $vn/2
  if $r eq 1
    set vdds = "$&vddv"
  else
    meas tran esxv find v(esx) at=1n
  end
  let kbad = 0
  let nwv = $nwr
  let nxv = $nxs
  let eev = {$expp}.{$ee}
  let exv = {$expp}.{$ex}
* the known sets' vectors; cl(x) = min(max(x, 0), 1) written with abs
  let kz = 0*time
  let ku = time + 0.25e-9 - 1e-9*floor((time + 0.25e-9)/1e-9)
  let xa = (ku - 0.23e-9)/40e-12
  let xb = (ku - 0.73e-9)/40e-12
  let kck = vh*2*((abs(xa) - abs(xa - 1) + 1)/2 - (abs(xb) - abs(xb - 1) + 1)/2)
  let kn = floor(time/1e-9)
  let kqe = vh*2*(floor(7974/2^(kn - 1)) - 2*floor(7974/2^kn))
  let kqx = vh*2*(floor(nxv/2^(kn - 1)) - 2*floor(nxv/2^kn))
  let kqo = vh*2*(floor(2080/2^kn) - 2*floor(2080/2^(kn + 1)))
  foreach c 1 2 3 4
    if $c eq 1
      let tc = 9.5e-9
    end
    if $c eq 2
      let tc = 10.2e-9
    end
    if $c eq 3
      let tc = 9.8e-9
    end
    if $c eq 4
      let tc = 10.6e-9
    end
    let y = (30e-12 - abs(time - tc))/20e-12
    let kt$c = (abs(y) - abs(y - 1) + 1)/2
  end
  let y = (30e-12 - abs(time - 8.5e-9))/20e-12
  let kt5 = (abs(y) - abs(y - 1) + 1)/2
  let y = (30e-12 - abs(time - 11.5e-9))/20e-12
  let kt6 = (abs(y) - abs(y - 1) + 1)/2
  let kka = 0.9e-3*kt1 - 0.3e-3*kt2 + 5e-3*kt5
  let kkb = 0.2e-3*kt3 - 0.7e-3*kt4 - 4e-3*kt6
  if $r eq 1
* clk (DUT pin) rising to q at VDD/2: 5 mV inputs at k = 1 (after -20), 3 (after +20), 8 (after -5);
* 100 mV inputs at k = 5 (after -100) and 6: the earliest q moves (its contamination delay);
* q is valid from the slowest clk-to-q after one clk rise to the fastest after the next
    foreach set 1 2 3 0
      if $set eq 1
        let da = 190e-12
        let db = 150e-12
        let dc = 170e-12
        let dd = 120e-12
        let de = 140e-12
      end
      if $set eq 2
        let da = 150e-12
        let db = 190e-12
        let dc = 170e-12
        let dd = 140e-12
        let de = 120e-12
      end
      if $set eq 3
        let da = 150e-12
        let db = 170e-12
        let dc = 190e-12
        let dd = 120e-12
        let de = 140e-12
      end
      if $set eq 0
        set pf = ""
        set sck = "v(ck)"
        set sq = "v(qe)"
      else
        set pf = k$set
        set sck = kck
        set sq = kq
        let z1 = (time - 2e-9 - da)/40e-12 + 0.5
        let z2 = (time - 4e-9 - db)/40e-12 + 0.5
        let z3 = (time - 6e-9 - dd)/40e-12 + 0.5
        let z4 = (time - 7e-9 - de)/40e-12 + 0.5
        let z5 = (time - 9e-9 - dc)/40e-12 + 0.5
        let kq = vh*((abs(z1) - abs(z1 - 1)) - (abs(z2) - abs(z2 - 1)) + (abs(z3) - abs(z3 - 1)) - (abs(z4) - abs(z4 - 1)) + (abs(z5) - abs(z5 - 1)) + 1)
      end
      meas tran {$pf}cq5a trig $sck val=$&vh rise=1 td=1.8n targ $sq val=$&vh rise=1 td=1.8n
      meas tran {$pf}cq5b trig $sck val=$&vh rise=1 td=3.8n targ $sq val=$&vh fall=1 td=3.8n
      meas tran {$pf}cq5c trig $sck val=$&vh rise=1 td=8.8n targ $sq val=$&vh rise=1 td=8.8n
      meas tran {$pf}cqfa trig $sck val=$&vh rise=1 td=5.8n targ $sq val=$&vh rise=1 td=5.8n
      meas tran {$pf}cqfb trig $sck val=$&vh rise=1 td=6.8n targ $sq val=$&vh fall=1 td=6.8n
      let cqab = ({$pf}cq5a + {$pf}cq5b + abs({$pf}cq5a - {$pf}cq5b))/2
      let slicer_clk_q_ps = 1e12*(cqab + {$pf}cq5c + abs(cqab - {$pf}cq5c))/2
      let slicer_cq_min_ps = 1e12*({$pf}cqfa + {$pf}cqfb - abs({$pf}cqfa - {$pf}cqfb))/2
      meas tran {$pf}tper trig $sck val=$&vh rise=1 td=5.8n targ $sck val=$&vh rise=2 td=5.8n
      let slicer_q_valid_ps = 1e12*{$pf}tper + slicer_cq_min_ps - slicer_clk_q_ps
      if $set gt 0
        let kbad = kbad + (abs(slicer_clk_q_ps - 190) gt 0.5) + (abs(slicer_cq_min_ps - 120) gt 0.5)
        let kbad = kbad + (abs(slicer_q_valid_ps - 930) gt 0.5)
      end
    end
  end
* decisions: even and error read just before the next ck rise (odd, in run 1, 400 ps after its
* ckb rise, at k = 4, 5, 6, 11: values -100, +100, -100, +50, 250 ps after each change); sets:
* 1 the expected bits, 2 the even and error q exchanged, 0 the bench
  foreach set 1 2 0
    if $set eq 1
      set pf = a
      set se = kqe
      set sx = kqx
      set so = kqo
    end
    if $set eq 2
      set pf = b
      set se = kqx
      set sx = kqe
      set so = kqo
    end
    if $set eq 0
      set pf = ""
      set se = "v(qe)"
      set sx = "v(qx)"
      set so = "v(qo)"
    end
    let nerr = 0
    let k = 0
    while k < 15
      let ta = 1.9e-9 + k*1e-9
      meas tran {$pf}qe{$rs}$&k find $se at=$&ta
      meas tran {$pf}qx{$rs}$&k find $sx at=$&ta
      let nerr = nerr + abs(({$pf}qe{$rs}$&k gt vh) - eev[k]) + abs(({$pf}qx{$rs}$&k gt vh) - exv[k])
      let k = k + 1
    end
    if $r eq 1
      meas tran {$pf}qo4 find $so at=4.9n
      meas tran {$pf}qo5 find $so at=5.9n
      meas tran {$pf}qo6 find $so at=6.9n
      meas tran {$pf}qo11 find $so at=11.9n
      let nerr = nerr + ({$pf}qo4 gt vh) + (1 - ({$pf}qo5 gt vh)) + ({$pf}qo6 gt vh) + (1 - ({$pf}qo11 gt vh))
    end
    if $set eq 1
      let kbad = kbad + (nerr ne 0)
    end
    if $set eq 2
      let kbad = kbad + (nerr ne nwv)
    end
  end
  if $r eq 1
* figures as 0/1: the +/-5 mV decisions (k = 1, 3, 7, 8); +20 mV against the ladder (k = 2, 12)
* and +50, +100 mV above it (k = 11, 5)
    let slicer_pm5mv_ok = (qe1 gt vh) * (1 - (qe3 gt vh)) * (1 - (qe7 gt vh)) * (qe8 gt vh)
    let slicer_th_ok = (1 - (qx2 gt vh)) * (1 - (qx12 gt vh)) * (qx11 gt vh) * (qx5 gt vh)
    let slicer_ok = nerr eq 0
* input at the sampling instants of the 5 mV decisions, and the error slicer's threshold
    let vsum = v(sump) - v(sumn)
    let vth = v(thp) - v(thn)
    meas tran vin1 find vsum at=2n
    meas tran vin3 find vsum at=4n
    meas tran vin8 find vsum at=9n
    meas tran vth2 find vth at=3n
    let slicer_vin_k1_mv = 1000*vin1
    let slicer_vin_k3_mv = 1000*vin3
    let slicer_vin_k8_mv = 1000*vin8
    let slicer_th_mv = 1000*vth2
  else
* es must be high in this run, or the run proves nothing
    let es_ok = (nerr eq 0) * (esxv gt vh)
    let es_errors = nerr
  end
* kickback: input held at +5 mV from 8.25 to 11.25 ns; the node against its source, 9.0-11.2 ns
* (two even+error kicks, two odd kicks), single-ended each side (and, in run 1, differential);
* sets 1-4 known (the worst on p, on n, negative on p, negative on n), 0 the bench
  foreach set 1 2 3 4 0
    if $set eq 1
      set sp1 = kka
      set sp2 = kz
      set sn1 = kkb
      set sn2 = kz
    end
    if $set eq 2
      set sp1 = kkb
      set sp2 = kz
      set sn1 = kka
      set sn2 = kz
    end
    if $set eq 3
      set sp1 = kz
      set sp2 = kka
      set sn1 = kkb
      set sn2 = kz
    end
    if $set eq 4
      set sp1 = kkb
      set sp2 = kz
      set sn1 = kz
      set sn2 = kka
    end
    if $set eq 0
      set pf = ""
      set sp1 = "v(sump)"
      set sp2 = "v(srcp)"
      set sn1 = "v(sumn)"
      set sn2 = "v(srcn)"
    else
      set pf = k$set
    end
    let kp = $sp1 - $sp2
    let kn = $sn1 - $sn2
    let kd = kp - kn
    meas tran {$pf}kp{$r2}max max kp from=9n to=11.2n
    meas tran {$pf}kp{$r2}min min kp from=9n to=11.2n
    meas tran {$pf}kn{$r2}max max kn from=9n to=11.2n
    meas tran {$pf}kn{$r2}min min kn from=9n to=11.2n
    let kpw = (abs({$pf}kp{$r2}max) + abs({$pf}kp{$r2}min) + abs(abs({$pf}kp{$r2}max) - abs({$pf}kp{$r2}min)))/2
    let knw = (abs({$pf}kn{$r2}max) + abs({$pf}kn{$r2}min) + abs(abs({$pf}kn{$r2}max) - abs({$pf}kn{$r2}min)))/2
    let kick = 1000*(kpw + knw + abs(kpw - knw))/2
    if $set gt 0
      let kbad = kbad + (abs(kick - 0.9) gt 1e-6)
    end
    if $r eq 1
      meas tran {$pf}kdmax max kd from=9n to=11.2n
      meas tran {$pf}kdmin min kd from=9n to=11.2n
      let kickd = 1000*(abs({$pf}kdmax) + abs({$pf}kdmin) + abs(abs({$pf}kdmax) - abs({$pf}kdmin)))/2
      if $set gt 0
        let kbad = kbad + (abs(kickd - 0.9) gt 1e-6)
      end
    end
  end
  if $r eq 1
    let kickback_mv = kick
    let kickback_diff_mv = kickd
* threshold at the error slicer (ladder output), differential: peak-to-peak in the same window,
* and its value 50 ps before the next sample against the value at k = 2
    meas tran ktmax max vth from=9n to=11.2n
    meas tran ktmin min vth from=9n to=11.2n
    let kick_th_mv = 1000*(ktmax - ktmin)
    meas tran thsettle find vth at=10.95n
    let th_settle_err_mv = 1000*abs(thsettle - vth2)
* DUT supply current, ten whole periods
    meas tran idut avg i(Vdut) from=2n to=12n
    let slicer_ma = -1000*idut
    if kbad gt 0
      echo "slicer_measurement_failed = 1"
      print slicer_ma
    else
      print slicer_clk_q_ps slicer_cq_min_ps slicer_q_valid_ps slicer_ma
      print slicer_ok slicer_pm5mv_ok slicer_th_ok slicer_th_mv
      print kickback_mv kickback_diff_mv
    end
    print slicer_vin_k1_mv slicer_vin_k3_mv slicer_vin_k8_mv
    print kick_th_mv th_settle_err_mv
  else
    let kickback_es1_mv = kick
    if kbad gt 0
      echo "slicer_measurement_failed = 1"
    else
      print es_ok es_errors kickback_es1_mv
    end
  end
end
* input capacitance of the DUT at 1 GHz, inp side, at the DC point (cki = 0, so clk = VDD:
* evaluate phase; the summing node sees the swap switches and the static preamp in both phases)
ac lin 1 1e9 1e9
let slicer_cin_ff = 1e15*imag(vie#branch/v(inpe))/6.2832e9
print slicer_cin_ff
.endc
.end
