* dly_line bench: delay for every load code ld = 0..15, current, output CM, swing, edge, input C
* One transient of 64 ns: the code steps every 4 ns (ld from static sources, as from registers);
* in each 4 ns slot the data rises at +1 ns and falls at +3 ns, so both edges of each code are
* measured after 2 ns of settled level (the line's step settles in < 1 ns).
* Source: rx_in stand-in (cells/rx_in.spice not yet in the project): a differential source at
* CM 1.42 V, 0.45 V pp diff, 40 ps edges, through 250 ohm a side (rx_in's load resistance).
* Load: post-cursor multiplier stand-in (cells/mult.spice not yet in the project): kit nfet_01v8
* gates W=16 L=0.3 (~40 fF a side, the multiplier's input pair), source and bulk to vss.
* Bias: cells/bias_gen.spice (vbn) on its own supply, so dly_ma counts only the line.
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
let dv = vector(16)
let sv = vector(16)
let okall = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t0 = $c*4e-9
  let ta = t0+0.5e-9
  let tb = t0+2.5e-9
  let tc = t0+4e-9
  let tl1 = t0+0.7e-9
  let tl2 = t0+0.95e-9
  let th1 = t0+2.7e-9
  let th2 = t0+2.95e-9
  meas tran tir_$c when vi=0 rise=1 from=$&ta to=$&tb
  meas tran tor_$c when vo=0 rise=1 from=$&ta to=$&tb
  meas tran tif_$c when vi=0 fall=1 from=$&tb to=$&tc
  meas tran tof_$c when vo=0 fall=1 from=$&tb to=$&tc
  meas tran vlo_$c avg vo from=$&tl1 to=$&tl2
  meas tran vhi_$c avg vo from=$&th1 to=$&th2
  let dr = (tor_$c - tir_$c)*1e12
  let df = (tof_$c - tif_$c)*1e12
  let dly = (dr+df)/2
  let sw = (vhi_$c - vlo_$c)*1e3
  let e10 = vlo_$c + 0.1*(vhi_$c - vlo_$c)
  let e90 = vlo_$c + 0.9*(vhi_$c - vlo_$c)
  meas tran te10_$c when vo=$&e10 rise=1 from=$&ta to=$&tb
  meas tran te90_$c when vo=$&e90 rise=1 from=$&ta to=$&tb
  let edge = (te90_$c - te10_$c)*1e12
  let dv[$c] = dly
  let sv[$c] = sw
* a crossing found in a dead or garbled output is not a delay: the figures of a code are printed
* only if its output swings >= 100 mV pp and both crossings fall 0..2 ns after the input's;
* otherwise the figure is missing, and a missing figure fails
  let okc = (sw ge 100) * (dr gt 0) * (dr lt 2000) * (df gt 0) * (df lt 2000) * (edge gt 0)
  let okall = okall * okc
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
* monotonicity: count of steps that do not increase the delay; largest and smallest step
let steps = dv[1,15] - dv[0,14]
let nonmono = length(steps)*mean(steps le 0)
let stepmax = vecmax(steps)
let stepmin = vecmin(steps)
if okall > 0.5
  echo "dly_nonmonotonic_steps = $&nonmono"
  echo "dly_step_max_ps = $&stepmax"
  echo "dly_step_min_ps = $&stepmin"
else
  echo "dly_line: monotonicity not judged, a code has no valid output"
end
* supply current of the line (bias_gen excluded), output CM, smallest swing over the codes
meas tran idd avg i(Vdd) from=1n to=64n
meas tran cmp avg v(outp) from=1n to=64n
meas tran cmn avg v(outn) from=1n to=64n
let ima = -idd*1e3
let cm = (cmp+cmn)/2
let swmin = vecmin(sv)
let swmax = vecmax(sv)
if okall > 0.5
  echo "dly_ma = $&ima"
  echo "out_cm_v = $&cm"
  echo "out_swing_mv = $&swmin"
  echo "out_swing_max_mv = $&swmax"
else
  echo "dly_line: current, CM and swing not printed, a code has no valid output"
end
.endc
.end
