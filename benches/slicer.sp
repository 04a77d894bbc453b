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
tran 1p 16n
meas tran vddv find v(vdd) at=0.5n
let vh = vddv/2
* clk (DUT pin) rising to q at VDD/2: 5 mV inputs at k = 1 (after -20), 3 (after +20), 8 (after -5)
meas tran cq5a trig v(ck) val=$&vh rise=1 td=1.8n targ v(qe) val=$&vh rise=1 td=1.8n
meas tran cq5b trig v(ck) val=$&vh rise=1 td=3.8n targ v(qe) val=$&vh fall=1 td=3.8n
meas tran cq5c trig v(ck) val=$&vh rise=1 td=8.8n targ v(qe) val=$&vh rise=1 td=8.8n
* 100 mV inputs at k = 5 (after -100) and 6: the earliest q moves (its contamination delay)
meas tran cqfa trig v(ck) val=$&vh rise=1 td=5.8n targ v(qe) val=$&vh rise=1 td=5.8n
meas tran cqfb trig v(ck) val=$&vh rise=1 td=6.8n targ v(qe) val=$&vh fall=1 td=6.8n
let slicer_clk_q_ps = 1e12*maximum(vecmax(cq5a) , maximum(vecmax(cq5b), vecmax(cq5c)))
let cqab = (cq5a + cq5b + abs(cq5a - cq5b))/2
let slicer_clk_q_ps = 1e12*(cqab + cq5c + abs(cqab - cq5c))/2
let slicer_cq_min_ps = 1e12*(cqfa + cqfb - abs(cqfa - cqfb))/2
* q is valid from the slowest clk-to-q after one clk rise to the fastest after the next
meas tran tper trig v(ck) val=$&vh rise=1 td=5.8n targ v(ck) val=$&vh rise=2 td=5.8n
let slicer_q_valid_ps = 1e12*tper + slicer_cq_min_ps - slicer_clk_q_ps
* decisions: even and error read just before the next ck rise, odd 400 ps after its ckb rise
compose expe values 0 1 1 0 0 1 0 0 1 1 1 1 1 0 0
compose expx values 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0
let nerr = 0
let k = 0
while k < 15
  let ta = 1.9e-9 + k*1e-9
  meas tran qe$&k find v(qe) at=$&ta
  meas tran qx$&k find v(qx) at=$&ta
  let nerr = nerr + abs((qe$&k gt vh) - expe[k]) + abs((qx$&k gt vh) - expx[k])
  let k = k + 1
end
* odd slicer at k = 4, 5, 6, 11 (values -100, +100, -100, +50; 250 ps after each change)
meas tran qo4 find v(qo) at=4.9n
meas tran qo5 find v(qo) at=5.9n
meas tran qo6 find v(qo) at=6.9n
meas tran qo11 find v(qo) at=11.9n
let nerr = nerr + (qo4 gt vh) + (1 - (qo5 gt vh)) + (qo6 gt vh) + (1 - (qo11 gt vh))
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
* kickback: input held at +5 mV from 8.25 to 11.25 ns; the node against its source, 9.0-11.2 ns
* (two even+error kicks, two odd kicks), single-ended each side and differential
let kp = v(sump) - v(srcp)
let kn = v(sumn) - v(srcn)
let kd = kp - kn
meas tran kpmax max kp from=9n to=11.2n
meas tran kpmin min kp from=9n to=11.2n
meas tran knmax max kn from=9n to=11.2n
meas tran knmin min kn from=9n to=11.2n
meas tran kdmax max kd from=9n to=11.2n
meas tran kdmin min kd from=9n to=11.2n
let kpw = (abs(kpmax) + abs(kpmin) + abs(abs(kpmax) - abs(kpmin)))/2
let knw = (abs(knmax) + abs(knmin) + abs(abs(knmax) - abs(knmin)))/2
let kickback_mv = 1000*(kpw + knw + abs(kpw - knw))/2
let kickback_diff_mv = 1000*(abs(kdmax) + abs(kdmin) + abs(abs(kdmax) - abs(kdmin)))/2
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
print slicer_clk_q_ps slicer_cq_min_ps slicer_q_valid_ps slicer_ma
print slicer_ok slicer_pm5mv_ok slicer_th_ok slicer_th_mv
print slicer_vin_k1_mv slicer_vin_k3_mv slicer_vin_k8_mv
print kickback_mv kickback_diff_mv kick_th_mv th_settle_err_mv
* ---- second run: the error slicer's inputs reversed (es = 1)
set vdds = "$&vddv"
alter ves dc = $vdds
tran 1p 16n
meas tran vddw find v(vdd) at=0.5n
let vw = vddw/2
meas tran esxv find v(esx) at=1n
* e = 1 when -(sump-sumn) > thp-thn (~32-37 mV): only k = 4, 6 (-100 mV) and 13 (-50 mV)
compose expe2 values 0 1 1 0 0 1 0 0 1 1 1 1 1 0 0
compose expx2 values 0 0 0 0 1 0 1 0 0 0 0 0 0 1 0
let nerr2 = 0
let k = 0
while k < 15
  let ta = 1.9e-9 + k*1e-9
  meas tran qer$&k find v(qe) at=$&ta
  meas tran qxr$&k find v(qx) at=$&ta
  let nerr2 = nerr2 + abs((qer$&k gt vw) - expe2[k]) + abs((qxr$&k gt vw) - expx2[k])
  let k = k + 1
end
* es must be high in this run, or the run proves nothing
let es_ok = (nerr2 eq 0) * (esxv gt vw)
let es_errors = nerr2
let kp2 = v(sump) - v(srcp)
let kn2 = v(sumn) - v(srcn)
meas tran kp2max max kp2 from=9n to=11.2n
meas tran kp2min min kp2 from=9n to=11.2n
meas tran kn2max max kn2 from=9n to=11.2n
meas tran kn2min min kn2 from=9n to=11.2n
let kpw2 = (abs(kp2max) + abs(kp2min) + abs(abs(kp2max) - abs(kp2min)))/2
let knw2 = (abs(kn2max) + abs(kn2min) + abs(abs(kn2max) - abs(kn2min)))/2
let kickback_es1_mv = 1000*(kpw2 + knw2 + abs(kpw2 - knw2))/2
print es_ok es_errors kickback_es1_mv
* input capacitance of the DUT at 1 GHz, inp side, at the DC point (cki = 0, so clk = VDD:
* evaluate phase; the summing node sees the swap switches and the static preamp in both phases)
ac lin 1 1e9 1e9
let slicer_cin_ff = 1e15*imag(vie#branch/v(inpe))/6.2832e9
print slicer_cin_ff
.endc
.end
