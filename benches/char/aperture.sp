* aperture: the slicer's aperture for the model (slicer_aperture_ps): the instant at which the data
* slicer decides, after its clock's rising 50% crossing, found by bisection on the timing of a
* small input step (+/-10 mV differential at the summing node).
* Body of a deck that benches/model.sh completes in the run folder (kit header and cells).
* Node: the summing node as the slicers see it: each side a bench source at vcms (bias_gen) behind
* the summer's RL (res_high_po w=2 l=1.35, ~430 ohm) with ~150 fF of MIM for the multipliers'
* drains and the wire; the three slicers on it (DUT: the even data slicer; the odd one on ckb; the
* error one with its threshold pins at vcms, the ladder's static level, which does not move this).
* Clock: a 1 GHz source with 40 ps 20-80% edges into a kit inverter the size of clk_buf's output
* driver (nfet W=8 / pfet W=22), ck and its complement ckb, ck rising at ~0.5 ns and ~1.5 ns. The first
* edge decides the settled '-' input (the slicer's previous decision is '0'); the second is tested.
* Step: from -10 mV to +10 mV (rising run) or +10 to -10 (falling run), a 20 ps ramp starting at
* 1.5 ns + tsoff at the sources. Bisection, 8 halvings of [-200, +200] ps (1.6 ps): q after the test edge
* tells whether the slicer saw the step. The step's 50% crossing at the slicer's pins lags the
* source's by the RC: measured once with the clock stopped (ckamp = 0), and added.
* aperture = (source step 50% + that lag) - (ck rising through VDD/2 at the DUT pin), mean of the
* rising and falling runs. Prints slicer_aperture_ps and the two runs' figures.
* (A hand break of the aperture line, the lag left out, read 29.7 / 39.1 ps on the known decision and
* withheld the figure: aperture_measurement_failed, aperture_failed, so the model bench fails.)
* Run time, CPU-s, one thread, schematic, tt / ss_hot / ff_cold:
*   7.1 / 8.0 / 9.0
* (this machine at a load of 8-10 on its 8 cores; the bench prints each run's as char_cpu_s_<run>).
.param tsoff=0 pol=1 ckamp=1
Vd vdd 0 {vdd}
Xbias vbn vcas vcm vcms vdd 0 bias_gen
Vst st 0 PWL(0 {0-pol} {1.5n+tsoff} {0-pol} {1.5n+tsoff+20p} {pol})
Bsp sp 0 V = v(vcms) + 0.005*v(st)
Bsn sn 0 V = v(vcms) - 0.005*v(st)
XRLp sp sump 0 sky130_fd_pr__res_high_po w=2 l=1.35
XRLn sn sumn 0 sky130_fd_pr__res_high_po w=2 l=1.35
XCp sump 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCn sumn 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* clock: ck rises at ~0.5 ns and ~1.5 ns (inverter input falls there)
Vcki cki 0 PULSE({vdd*ckamp} 0 0.467n 67p 67p 433p 1n)
Vckbi ckbi 0 PULSE(0 {vdd*ckamp} 0.467n 67p 67p 433p 1n)
XMn1 ck cki 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16
XMp1 ck cki vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
XMn2 ckb ckbi 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16
XMp2 ckb ckbi vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
Cw_ck ck 0 20f
Cw_ckb ckb 0 20f
Xsle sump sumn vcms vcms 0 ck qe qeb vdd 0 slicer
Xslo sump sumn vcms vcms 0 ckb qo qob vdd 0 slicer
Xslx sump sumn vcms vcms 0 ck qx qxb vdd 0 slicer
Cqe qe 0 2f
Cqeb qeb 0 2f
.options reltol=1e-3 abstol=1e-12
.control
* values that must outlive each run's plot are kept in shell variables (set), not vectors
op
let vm = v(vdd)/2
set vmid = "$&vm"
* --- the RC lag of the node: clock stopped, rising step at tsoff = 0 (its 50% at 1.51 ns)
alterparam ckamp = 0
reset
tran 1p 2n 0 5p
let vd = v(sump) - v(sumn)
let tl = -1
meas tran tl when vd=0 rise=1 from=1.4n to=1.9n
let lagv = tl - 1.51e-9
set lag = "$&lagv"
let lagps = lagv*1e12
echo "aperture_node_lag_ps = $&lagps"
set bad = 0
if tl < 0
  set bad = 1
end
* The bisection and the aperture arithmetic run twice through the same lines: first (mode 0) on a
* known decision, with no simulation: the slicer "sees" the step when its 50% at the pins,
* 1.5 ns + tsoff + 10 ps + lag, comes before the clock edge at 1.5123 ns plus an aperture of 35 ps
* (rising run) or 45 ps (falling run), with a lag of 6 ps; each run must read its own aperture within
* 2 ps (the search's resolution is 1.6 ps), in that order, or the bench prints no aperture. Then
* (mode 1) on the slicers above.
set kbad = 0
foreach mode 0 1
  if $mode > 0
    set lagu = "$lag"
  else
    set lagu = 6e-12
  end
foreach s 1 -1
  set lo = -200e-12
  set hi = 200e-12
  if $s > 0
    set tkn = 35e-12
  else
    set tkn = 45e-12
  end
  foreach n 1 2 3 4 5 6 7 8
    let midv = ($lo + $hi)/2
    set mid = "$&midv"
    if $mode > 0
    alterparam ckamp = 1
    alterparam pol = $s
    alterparam tsoff = $mid
    reset
    tran 1p 2.1n 0 5p
    meas tran qv find v(qe) at=2.05n
    let tck = -1
    meas tran tck when v(ck)=$vmid rise=2
    if tck < 0
      set bad = 1
    end
    let tcks = tck
    set tckv = "$&tcks"
* the slicer saw the step when q ends '1' in the rising run or '0' in the falling one
    let saw = (qv gt $vmid)
    if $s < 0
      let saw = 1 - saw
    end
    else
      set tckv = 1.5123e-9
      let saw = (($mid + 1.5e-9 + 10e-12 + $lagu) lt ($tckv + $tkn))
    end
    if saw > 0.5
      set lo = "$mid"
    else
      set hi = "$mid"
    end
  end
* a bracket that never left an end of [-200, +200] ps found no decision instant there
  let edge = abs(($lo + $hi)/2)
  if edge > 199e-12
    if $mode > 0
      set bad = 1
    else
      set kbad = 1
    end
  end
  let apr = (($lo + $hi)/2 + 1.5e-9 + 10e-12 + $lagu - $tckv)*1e12
  if $mode > 0
    echo "aperture_run_ps = $&apr"
  else
    echo "aperture_known_run_ps = $&apr"
    let kerr = abs(apr - $tkn*1e12)
    if kerr > 2
      set kbad = 1
    end
  end
  if $s > 0
    set apr1 = "$&apr"
  else
    set apr2 = "$&apr"
  end
end
end
if $kbad > 0
  echo "aperture_measurement_failed = 1"
  set bad = 1
end
if $bad > 0
  echo "aperture_failed = 1"
else
  let apm = ($apr1 + $apr2)/2
  echo "slicer_aperture_ps = $&apm"
end
.endc
