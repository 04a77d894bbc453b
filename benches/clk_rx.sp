clk_rx bench: output duty error, the same with the pad's DC level shifted by 75 mV, current, input C
* Two identical clock paths in one run, differing only in the pad's DC level:
*   nominal: SST source modelled by its 1 GHz fundamental after the 25 mm trace (3 dB at 1 GHz):
*            4/pi x VDD/2 x 0.71 ~ 0.65 V amplitude about VDD/2, through Rout 50 ohm and the
*            line's Rdc 20 ohm onto the pad (rx_term 50 ohm to VDD, 200 fF pad/ESD). The pad is
*            then a sine of ~0.54 V pp about ~0.79 VDD, its '0'..'1' span being 1.05..1.8 V at tt.
*   shifted: the same with the source's mean raised by 0.18 V, which lifts the pad's DC level by
*            75 mV (x 50/120), the size of the vref error of DR3.
* Each pad drives clk_rx, loaded by clk_dly at code 0 (its real load); clk_dly loaded by clk_buf's
* input amplifiers (kit devices, as in benches/clk_dly.sp). The sine starts at its mean, so the
* operating point puts clk_rx's reference at the pad's mean, as after the filter has settled.
* Duty of outp-outn over 4 cycles from 4 ns: each cycle's high time over its period, the worst
* |duty - 50%| printed. Measurement check: an ideal 40% pulse measured by the same lines must give
* 10.0% (catches swapped edges, a factor of 2 and a missing crossing).
* Prints: clk_duty_err_pct, clk_duty_err_shift_pct, clk_rx_ma (mean over 2 cycles, nominal path),
* clk_rx_cin_ff (pad side, AC at 1 GHz, pad disconnected from the source and termination by the
* probe), clk_rx_swing_mv (pp differential output), clk_rx_cm_v, clkdly_duty_err_pct (clk_dly's
* output at code 0, nominal path), clk_duty_check_pct (the 40% pulse).
.include ../cells/bias_gen.spice
.include ../cells/rx_term.spice
.include ../cells/clk_rx.spice
.include ../cells/clk_dly.spice

Vdd vdd 0 {vdd}
Vrx vddr 0 {vdd}
Xbias vbn vcas vcm vcms vdd 0 bias_gen

* ---- nominal path
Vs1 src1 0 SIN({vdd/2} 0.65 1G)
Rs1 src1 pad1 70
Cpad1 pad1 0 200f
Xterm1 pad1 vdd 0 rx_term
* AC probe in series with clk_rx's input (0 V at DC and in the transient)
Vac pad1 in1 dc 0 ac 1
Xrx1 in1 ckp1 ckn1 vbn vddr 0 clk_rx
Xdly1 ckp1 ckn1 o1p o1n 0 0 0 0 0 vbn vdd 0 clk_dly
XL1a da1 o1p ta1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2a oa1 o1n ta1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3a da1 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4a oa1 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLta1 ta1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1b db1 o1n tb1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2b ob1 o1p tb1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3b db1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4b ob1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtb1 tb1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- shifted path (pad DC +75 mV)
Vs2 src2 0 SIN({vdd/2+0.18} 0.65 1G)
Rs2 src2 pad2 70
Cpad2 pad2 0 200f
Xterm2 pad2 vdd 0 rx_term
Xrx2 pad2 ckp2 ckn2 vbn vdd 0 clk_rx
Xdly2 ckp2 ckn2 o2p o2n 0 0 0 0 0 vbn vdd 0 clk_dly
XM1a da2 o2p ta2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2a oa2 o2n ta2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3a da2 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4a oa2 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMta2 ta2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1b db2 o2n tb2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2b ob2 o2p tb2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3b db2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4b ob2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtb2 tb2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- measurement check: 40% duty, 1 GHz, 40 ps edges, ideal (not part of any path)
Vk kref 0 PULSE(-1 1 0.3n 40p 40p 360p 1n)

.control
op
ac lin 1 1e9 1e9
let yin = i(vac) / v(in1)
let cin = abs(imag(yin)) / (2*pi*1e9) * 1e15
echo clk_rx_cin_ff = $&cin
* Steps of at most 10 ps. Cost at tt (schematic, hand runs of signoff's deck, a shared 8-core
* machine at a load of 13-15): with steps of at most 2 ps (tstep, no tmax) 40.4 CPU-s, 4,616 time
* points (55.1 CPU-s at ff_cold); with at most 10 ps 10.4 CPU-s. Against a reference run (reltol
* 1e-4, steps of at most 1 ps) the 2 ps setting read the duty errors within 0.0002 %, the 10 ps one
* within 0.005 % (clkdly_duty_err_pct; the rows judge 3 %) and clk_rx_cm_v within 0.44 mV, so 10 ps
* is kept (trtol=0.01 with it: 1,965 time points, 14.6 CPU-s, still 0.002 %; chgtol=1e-16 and the
* newtrunc option left its 1,018 points as they were; KLU: 39.9 CPU-s at 2 ps).
tran 2p 9n 0 10p
let dn = v(ckp1) - v(ckn1)
let dsh = v(ckp2) - v(ckn2)
let dly = v(o1p) - v(o1n)
let dk = v(kref)
let bad = 0
* --- worst |duty - 50%| over 4 cycles from 4 ns, for each of the four signals
foreach sig dk dn dsh dly
  let r0 = -1
  meas tran r0 when $sig=0 rise=1 td=4n
  if r0 lt 0
    let bad = 1
  end
  let tds = r0 - 1e-10
  let worst = -1
  foreach n 1 2 3 4
    let rs = -1
    let fs = -1
    let re = -1
    meas tran rs when $sig=0 rise=$n td=$&tds
    meas tran fs when $sig=0 fall=$n td=$&tds
    let n1 = $n + 1
    meas tran re when $sig=0 rise=$&n1 td=$&tds
    let ok = (rs gt 0) * (fs gt rs) * (re gt fs)
    if ok lt 0.5
      let bad = 1
    end
    let de = abs((fs - rs) / (re - rs) - 0.5) * 100
    if de gt worst
      let worst = de
    end
  end
  let duty_$sig = worst
end
meas tran irx avg i(vrx) from=5n to=7n
let ima = -irx * 1e3
meas tran omax max dn from=5n to=7n
meas tran omin min dn from=5n to=7n
meas tran ocm avg v(ckp1) from=5n to=7n
let swing = (omax - omin) * 1e3
* the check must give 10.0 +/- 0.1 %
let chk = abs(duty_dk - 10)
if chk gt 0.1
  let bad = 1
end
if bad gt 0.5
  echo clk_rx_measurement_failed = 1
else
  echo clk_duty_check_pct = $&duty_dk
  echo clk_duty_err_pct = $&duty_dn
  echo clk_duty_err_shift_pct = $&duty_dsh
  echo clkdly_duty_err_pct = $&duty_dly
  echo clk_rx_ma = $&ima
  echo clk_rx_swing_mv = $&swing
  echo clk_rx_cm_v = $&ocm
end
.endc
.end
