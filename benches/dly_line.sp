* dly_line bench: delay for every load code ld = 0..15, current, output CM, swing, edge, input C
* One transient of 64 ns: the code steps every 4 ns (ld from static sources, as from registers);
* in each 4 ns slot the data rises at +1 ns and falls at +3 ns, so both edges of each code are
* measured after 2 ns of settled level (the line's step settles in < 1 ns).
* Source: rx_in stand-in (cells/rx_in.spice not yet in the project): a differential source at
* CM 1.42 V, 0.45 V pp diff, 40 ps edges, through 250 ohm a side (rx_in's load resistance).
* Load: post-cursor multiplier stand-in (cells/mult.spice not yet in the project): kit nfet_01v8
* gates W=16 L=0.3 (~40 fF a side, the multiplier's input pair), source and bulk to vss.
* Bias: cells/bias_gen.spice (vbn) on its own supply, so dly_ma counts only the line.
* Measurement check in the run (after the transient, on vectors built with let from its time axis,
* so the bench's own waveforms and time steps are untouched): the same lines first measure
*   set 1, a known line: in slot c the input's zero crossings at +1 and +3 ns (40 ps ramps), the
*     output's 400 + 10c ps (rise) and 430 + 10c ps (fall) later, 14 ps less at c = 9 (one step
*     that does not rise), swing 300 + 5c mV pp (290 at c = 6, the smallest), 10-90% edge
*     80 + 4c ps; a supply current of 1e5 A/s * t (mean 3.25 mA over 1..64 ns) and outputs
*     1.40 + 1e6 V/s * t and 1.30 V (CM 1.36625 V). Answers: delay 415 + 10c ps (401 at c = 9), rise, fall, swing, edge, steps
*     (1 that does not rise, largest 24 ps, smallest -4 ps), current and CM;
*   set 2, the same line at a quarter of its swing (72..94 mV pp): every code must be refused.
* A wrong answer (0.5 ps, 0.5 mV, 1 uA, 0.1 mV) or a code of set 2 taken prints
* dly_line_measurement_failed = 1 and no figure of the transient.
.include ../cells/dly_cell.spice
.include ../cells/dly_line.spice
.include ../cells/bias_gen.spice

Vddb vddb 0 {vdd}
Xb vbn vcas vcm vcms vddb 0 bias_gen
Vdd vdd 0 {vdd}

Vsp sp 0 pulse(1.3075 1.5325 1n 40p 40p 1.96n 4n) ac 0.5
Vsn sn 0 pulse(1.5325 1.3075 1n 40p 40p 1.96n 4n) ac 0.5 180
Rsp sp inp 250
Rsn sn inn 250

* code: slot k (4k..4k+4 ns) holds ld = k
Vl0 l0 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
Vl1 l1 0 pulse(0 {vdd} 8n 50p 50p 7.95n 16n)
Vl2 l2 0 pulse(0 {vdd} 16n 50p 50p 15.95n 32n)
Vl3 l3 0 pulse(0 {vdd} 32n 50p 50p 31.95n 64n)

XD inp inn outp outn l3 l2 l1 l0 vbn vdd 0 dly_line
XLp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set noaskquit
* input capacitance a side at 1 GHz, at the operating point of t=0 (code 0): C = Im(I)/(w*V)
ac lin 1 1e9 1e9
let cinp = imag((v(sp)-v(inp))/250/v(inp))/(2*pi*frequency)*1e15
let cinn = imag((v(sn)-v(inn))/250/v(inn))/(2*pi*frequency)*1e15
echo "cin_p_ff = $&cinp"
echo "cin_n_ff = $&cinn"

tran 2p 64n 0 5p
let vi = v(inp)-v(inn)
let vo = v(outp)-v(outn)
* ---- the known line (sets 1 and 2), on this run's time axis; cl(x) = min(max(x, 0), 1)
let sl = floor(time/4e-9)
let u = time - 4e-9*sl
let n9 = sl eq 9
let kdr = 400e-12 + 10e-12*sl - 14e-12*n9
let kdf = 430e-12 + 10e-12*sl - 14e-12*n9
let ktr = 100e-12 + 5e-12*sl
let ksw = 0.300 + 0.005*sl - 0.040*(sl eq 6)
let xa = (u - 1e-9 - kdr)/ktr + 0.5
let xb = (u - 3e-9 - kdf)/ktr + 0.5
let ya = (u - 1e-9)/40e-12 + 0.5
let yb = (u - 3e-9)/40e-12 + 0.5
let kvi = 0.45*((abs(ya) - abs(ya - 1) + 1)/2 - (abs(yb) - abs(yb - 1) + 1)/2 - 0.5)
let kvo = ksw*((abs(xa) - abs(xa - 1) + 1)/2 - (abs(xb) - abs(xb - 1) + 1)/2 - 0.5)
let kvq = 0.25*kvo
let kidd = -1e5*time
let kcp = 1.40 + 1e6*time
let kcn = 1.30 + 0*time
let kbad = 0
* sets: 1 the known line, 2 the same at a quarter swing, 0 the bench; the same lines for each
foreach set 1 2 0
  if $set eq 1
    set pf = k
    set vis = kvi
    set vos = kvo
    set ids = kidd
    set cps = kcp
    set cns = kcn
  end
  if $set eq 2
    set pf = q
    set vis = kvi
    set vos = kvq
    set ids = kidd
    set cps = kcp
    set cns = kcn
  end
  if $set eq 0
    set pf = ""
    set vis = vi
    set vos = vo
    set ids = "i(Vdd)"
    set cps = "v(outp)"
    set cns = "v(outn)"
  end
  let dv = vector(16)
  let sv = vector(16)
  let okall = 1
  let oknone = 1
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t0 = $c*4e-9
    let ta = t0+0.5e-9
    let tb = t0+2.5e-9
    let tc = t0+4e-9
    let tl1 = t0+0.7e-9
    let tl2 = t0+0.95e-9
    let th1 = t0+2.7e-9
    let th2 = t0+2.95e-9
    meas tran {$pf}tir_$c when $vis=0 rise=1 from=$&ta to=$&tb
    meas tran {$pf}tor_$c when $vos=0 rise=1 from=$&ta to=$&tb
    meas tran {$pf}tif_$c when $vis=0 fall=1 from=$&tb to=$&tc
    meas tran {$pf}tof_$c when $vos=0 fall=1 from=$&tb to=$&tc
    meas tran {$pf}vlo_$c avg $vos from=$&tl1 to=$&tl2
    meas tran {$pf}vhi_$c avg $vos from=$&th1 to=$&th2
    let dr = ({$pf}tor_$c - {$pf}tir_$c)*1e12
    let df = ({$pf}tof_$c - {$pf}tif_$c)*1e12
    let dly = (dr+df)/2
    let sw = ({$pf}vhi_$c - {$pf}vlo_$c)*1e3
    let e10 = {$pf}vlo_$c + 0.1*({$pf}vhi_$c - {$pf}vlo_$c)
    let e90 = {$pf}vlo_$c + 0.9*({$pf}vhi_$c - {$pf}vlo_$c)
    meas tran {$pf}te10_$c when $vos=$&e10 rise=1 from=$&ta to=$&tb
    meas tran {$pf}te90_$c when $vos=$&e90 rise=1 from=$&ta to=$&tb
    let edge = ({$pf}te90_$c - {$pf}te10_$c)*1e12
    let dv[$c] = dly
    let sv[$c] = sw
* a crossing found in a dead or garbled output is not a delay: the figures of a code are printed
* only if its output swings >= 100 mV pp and both crossings fall 0..2 ns after the input's;
* otherwise the figure is missing, and a missing figure fails
    let okc = (sw ge 100) * (dr gt 0) * (dr lt 2000) * (df gt 0) * (df lt 2000) * (edge gt 0)
    let okall = okall * okc
    let oknone = oknone * (1 - okc)
    if $set eq 1
      let xd = 400 + 10*$c - 14*($c eq 9)
      let kbad = kbad + (abs(dr - xd) gt 0.5) + (abs(df - xd - 30) gt 0.5) + (abs(dly - xd - 15) gt 0.5)
      let kbad = kbad + (abs(sw - 300 - 5*$c + 40*($c eq 6)) gt 0.5) + (abs(edge - 80 - 4*$c) gt 0.5)
    end
    if $set eq 0
      if kbad gt 0
        let okc = 0
      end
      if okc > 0.5
        echo "dly_ps_ld$c = $&dly"
        echo "dly_rise_ps_ld$c = $&dr"
        echo "dly_fall_ps_ld$c = $&df"
        echo "out_swing_mv_ld$c = $&sw"
        echo "out_edge_ps_ld$c = $&edge"
      else
        echo "dly_line: ld $c has no valid output (swing $&sw mV, rise $&dr ps, fall $&df ps)"
      end
    end
  end
* monotonicity: count of steps that do not increase the delay; largest and smallest step
  let steps = dv[1,15] - dv[0,14]
  let nonmono = length(steps)*mean(steps le 0)
  let stepmax = vecmax(steps)
  let stepmin = vecmin(steps)
* supply current of the line (bias_gen excluded), output CM, smallest swing over the codes
  meas tran {$pf}idd avg $ids from=1n to=64n
  meas tran {$pf}cmp avg $cps from=1n to=64n
  meas tran {$pf}cmn avg $cns from=1n to=64n
  let ima = -{$pf}idd*1e3
  let cm = ({$pf}cmp+{$pf}cmn)/2
  let swmin = vecmin(sv)
  let swmax = vecmax(sv)
  if $set eq 1
    let kbad = kbad + (okall lt 0.5) + (nonmono ne 1) + (abs(stepmax - 24) gt 0.5) + (abs(stepmin + 4) gt 0.5)
    let kbad = kbad + (abs(ima - 3.25) gt 0.001) + (abs(cm - 1.36625) gt 1e-4)
    let kbad = kbad + (abs(swmin - 290) gt 0.5) + (abs(swmax - 375) gt 0.5)
  end
  if $set eq 2
    let kbad = kbad + (oknone lt 0.5)
  end
end
if kbad gt 0
  echo "dly_line_measurement_failed = 1"
else
  if okall > 0.5
    echo "dly_nonmonotonic_steps = $&nonmono"
    echo "dly_step_max_ps = $&stepmax"
    echo "dly_step_min_ps = $&stepmin"
    echo "dly_ma = $&ima"
    echo "out_cm_v = $&cm"
    echo "out_swing_mv = $&swmin"
    echo "out_swing_max_mv = $&swmax"
  else
    echo "dly_line: monotonicity, current, CM and swing not judged, a code has no valid output"
  end
end
.endc
.end
