* summer: AC bandwidth from each input at all codes +15, summing-node CM over code sets, supply
* The summer with its four multipliers and three slicer loads. Each input pair in turn is driven
* differentially (ac +-0.5 on its two sides) from 250 ohm a side (rx_in's output resistance),
* CM 1.42 V; the other inputs sit at that CM through the same resistors. Prints bw_ghz once per
* input (c, p, fl, fr; -3 dB of v(sump)-v(sumn) from its 1 MHz value), sum_cm_all15_v,
* sum_cm_all0_v, sum_cm_c14_v (CM of sump/sumn at all +15, all 0, cursor +14 alone),
* summer_supply_all15_ma and summer_supply_all0_ma, cursor_gain_15 (1 MHz), and sum_cm_err_mv,
* the largest |CM - vcms| over those three code sets (DR1). At all +15 it also prints the cursor's
* DC gain small-signal (cursor_gain_dc_15: +-50 mV diff on its input) and at full swing
* (cursor_gain_fs_15: +-300 mV diff, 0.6 V pp), (Vd(+v) - Vd(-v))/(2v), Vd = v(sump) - v(sumn),
* the other inputs at their CM: where the units' standing current runs short the full-swing gain
* falls below the small-signal one (DR28).
* vcas and vcms from bias_gen (the multipliers need vcas = 0.90 VDD, see cells/mult.spice).
* Measurement check in the first AC run: the responses of three networks of known -3 dB frequency,
* computed on its frequency points (see there), go through the same bandwidth lines as the
* summer's output (the lines of every run); unless each gives its answer within 1%
* (and its 1 MHz gain is 1 within 0.1%), the deck prints summer_measurement_failed = 1 and no
* bw_ghz (the bandwidth rows then fail as not measured). The largest-distance lines of DR1 first
* take three known sets of distances, the largest in each place in turn; a wrong answer prints
* summer_measurement_failed = 1 and no sum_cm_err_mv. The DC gains' lines first take two known
* pairs of outputs (+-0.12 V at +-0.3 V in: 0.4; the pair swapped: -0.4); a wrong answer prints
* summer_measurement_failed = 1 and no DC gain.
.include ../cells/mult.spice
.include ../cells/summer.spice
.include ../cells/bias_gen.spice
.include ../cells/slicer.spice
vd vdd 0 {vdd}
Xbias vbn vcas vcm vcms vdd 0 bias_gen
* the summer's own supply, so its current is measured alone
vds vdds 0 {vdd}
* inputs: 1.42 V CM, 250 ohm a side
vcp cpi 0 dc 1.42 ac 0
vcn cni 0 dc 1.42 ac 0
rcp cpi cp 250
rcn cni cn 250
vpp ppi 0 dc 1.42 ac 0
vpn pni 0 dc 1.42 ac 0
rpp ppi pp 250
rpn pni pn 250
vflp flpi 0 dc 1.42 ac 0
vfln flni 0 dc 1.42 ac 0
rflp flpi flp 250
rfln flni fln 250
vfrp frpi 0 dc 1.42 ac 0
vfrn frni 0 dc 1.42 ac 0
rfrp frpi frp 250
rfrn frni frn 250
* codes: static CMOS levels, start at all +15 (sign 0, magnitude 1111)
vc4 c4 0 0
vc3 c3 0 {vdd}
vc2 c2 0 {vdd}
vc1 c1 0 {vdd}
vc0 c0 0 {vdd}
vp4 p4 0 0
vp3 p3 0 {vdd}
vp2 p2 0 {vdd}
vp1 p1 0 {vdd}
vp0 p0 0 {vdd}
vfl4 fl4 0 0
vfl3 fl3 0 {vdd}
vfl2 fl2 0 {vdd}
vfl1 fl1 0 {vdd}
vfl0 fl0 0 {vdd}
vfr4 fr4 0 0
vfr3 fr3 0 {vdd}
vfr2 fr2 0 {vdd}
vfr1 fr1 0 {vdd}
vfr0 fr0 0 {vdd}
XDUT cp cn pp pn flp fln frp frn sump sumn c4 c3 c2 c1 c0 p4 p3 p2 p1 p0
+ fl4 fl3 fl2 fl1 fl0 fr4 fr3 fr2 fr1 fr0 vcas vcms vdds 0 summer
* slicer loads: the three slicers (even, odd, error), thresholds at vcms, clk held at VDD
* (evaluation: input pair in triode after the decision, its largest gate capacitance)
Xse sump sumn vcms vcms 0 vdd qe qeb vdd 0 slicer
Xso sump sumn vcms vcms 0 vdd qo qob vdd 0 slicer
Xsx sump sumn vcms vcms 0 vdd qx qxb vdd 0 slicer
.control
* all codes +15
op
let cm15 = (v(sump) + v(sumn))/2
let e15 = abs(cm15 - v(vcms))*1000
set se15 = "$&e15"
let i15 = -i(vds)*1000
echo "sum_cm_all15_v = $&cm15"
echo "summer_supply_all15_ma = $&i15"
set si15 = "$&i15"
* the cursor first (its low-frequency gain is the cursor gain at +15), then the other three inputs.
* Bandwidth: the first falling crossing of |H| through its 1 MHz value / sqrt(2); the same lines
* measure k1..k3 first in the cursor's run (their figures: bwk<n>_c_hz).
set kbad = 0
foreach n 0 1 2 3
  if $n eq 0
    set t = c
  end
  if $n eq 1
    set t = p
  end
  if $n eq 2
    set t = fl
  end
  if $n eq 3
    set t = fr
  end
  alter v{$t}p ac = 0.5
  alter v{$t}n ac = -0.5
  ac dec 40 1e6 20e9
  let vdm = mag(v(sump) - v(sumn))
* the known networks' responses, |H| on this run's frequency points (no element in the circuit),
* measured in the first run (the cursor's):
* k1: single pole, 1 kohm into 63.662 fF: -3 dB at 2.500 GHz;
* k2: series R-L-C low-pass, f0 = 3 GHz, Q = 1 (530.52 ohm, 28.145 nH, 100 fF): peaks +1.249 dB,
*     then falls through -3 dB at 3.816 GHz;
* k3: 1 kohm into 30 fF and a series 10 nH + 200 fF notch (3.56 GHz): falls through -3 dB at
*     0.6705 GHz, rises back at 7.96 GHz and falls again at 12.59 GHz; the bandwidth is the first.
* (Crossings of these responses on 400,000 points from 1 MHz to 20 GHz.)
  if $n eq 0
    let kw = 2*pi*real(frequency)
    let hk1 = 1/sqrt(1 + (kw*1e3*63.662e-15)^2)
    let hk2 = 1/sqrt((1 - kw^2*28.145e-9*100e-15)^2 + (kw*530.52*100e-15)^2)
    let kx = kw*30e-15 - 1/(kw*10e-9 - 1/(kw*200e-15))
    let hk3 = 1/sqrt(1 + (1e3*kx)^2)
    set ks = ( 1 2 3 0 )
  else
    set ks = ( 0 )
  end
  foreach k $ks
    if $k eq 0
      set sig = vdm
      set mn = bw_{$t}_hz
    else
      set sig = hk$k
      set mn = bwk{$k}_{$t}_hz
    end
    let hv = $sig
    let g0t = hv[0]
    let tgt = g0t/sqrt(2)
    let $mn = -1
    meas ac $mn when hv = $&tgt fall = 1
    let bwt = $mn
    if g0t le 0
      set kbad = 1
    end
    if bwt le 0
      set kbad = 1
    end
    let g0_$sig = g0t
    let bw_$sig = bwt
  end
* known answers: 2.500, 3.816 and 0.6705 GHz within 1%, 1 MHz gains 1 within 0.1%
  if $n eq 0
    if abs(bw_hk1/2.500e9 - 1) gt 0.01
      set kbad = 1
    end
    if abs(bw_hk2/3.816e9 - 1) gt 0.01
      set kbad = 1
    end
    if abs(bw_hk3/0.6705e9 - 1) gt 0.01
      set kbad = 1
    end
    foreach sig hk1 hk2 hk3
      if abs(g0_$sig - 1) gt 0.001
        set kbad = 1
      end
    end
  end
  let bwg = bw_vdm/1e9
  set bwg_$t = "$&bwg"
  if $n eq 0
    let g0 = g0_vdm
    echo "cursor_gain_15 = $&g0"
  end
  alter v{$t}p ac = 0
  alter v{$t}n ac = 0
end
if $kbad gt 0
  echo "summer_measurement_failed = 1"
else
  echo "bw_ghz = $bwg_c"
  echo "bw_ghz = $bwg_p"
  echo "bw_ghz = $bwg_fl"
  echo "bw_ghz = $bwg_fr"
end
* the cursor's DC gain at all +15: outputs at -v and +v diff on its input (v = 0.05, 0.3 V), each op
* a plot of its own, so the outputs travel as strings; the same difference lines take the known
* pairs first (n = 1, 2), then the bench's (n = 3: small-signal, n = 4: full swing)
set gbad = 0
foreach lv 1 2 3 4
  if $lv eq 3
    set hv = 0.05
  end
  if $lv eq 4
    set hv = 0.3
  end
  if $lv ge 3
    let hp = 1.42 + $hv/2
    let hn = 1.42 - $hv/2
    set shp = "$&hp"
    set shn = "$&hn"
    alter vcp dc = $shp
    alter vcn dc = $shn
    op
    let od = v(sump) - v(sumn)
    set dpos = "$&od"
    alter vcp dc = $shn
    alter vcn dc = $shp
    op
    let od = v(sump) - v(sumn)
    set dneg = "$&od"
  end
  if $lv eq 1
    set hv = 0.3
    set dpos = 0.12
    set dneg = -0.12
  end
  if $lv eq 2
    set hv = 0.3
    set dpos = -0.12
    set dneg = 0.12
  end
  let gdc = ($dpos - $dneg)/(2*$hv)
  if $lv eq 1
    if abs(gdc - 0.4) gt 1e-9
      set gbad = 1
    end
  end
  if $lv eq 2
    if abs(gdc + 0.4) gt 1e-9
      set gbad = 1
    end
  end
  if $lv eq 3
    set gss = "$&gdc"
  end
  if $lv eq 4
    set gfs = "$&gdc"
  end
end
alter vcp dc = 1.42
alter vcn dc = 1.42
if $gbad gt 0
  echo "summer_measurement_failed = 1"
else
  echo "cursor_gain_dc_15 = $gss"
  echo "cursor_gain_fs_15 = $gfs"
end
* Each multiplier's current at code 15 (architecture sect. 3: <= 2 mA a multiplier): what it adds
* to the summer's supply going from code 0 to +15 with the other three at +15, inputs at their CM,
* mult_supply_<tap>_ma = I(all +15) - I(<tap> at 0), and the largest of the four,
* mult_supply_max_ma. What turning a multiplier on adds is its units' bleeds: the units' standing
* current (input device less bleed) flows through RL, whose current is fixed by VDD - vcms and which
* the sink takes while the multiplier is off, so it adds nothing to the supply; the replica (one
* unit and its diode) draws at every code and is not in it. The sum of the multiplier's device
* currents (its 30 unit input devices and the replica) is larger: cells/summer.spice gives both. The largest-of-four lines first take four known sets, the
* largest (9) in each place in turn, and a wrong answer prints summer_measurement_failed = 1 and
* no mult_supply_max_ma.
let vh15 = v(vdd)
set svh = "$&vh15"
foreach t c p fl fr
  foreach b 3 2 1 0
    alter v{$t}{$b} dc = 0
  end
  op
  let it = $si15 - (-i(vds)*1000)
  set smi_$t = "$&it"
  echo "mult_supply_{$t}_ma = $&it"
  foreach b 3 2 1 0
    alter v{$t}{$b} dc = $svh
  end
end
set mbad = 0
foreach n 1 2 3 4 0
  if $n eq 0
    set ma = "$smi_c"
    set mb = "$smi_p"
    set mc = "$smi_fl"
    set md = "$smi_fr"
  else
    set ma = 1
    set mb = 4
    set mc = 6
    set md = 2
  end
  if $n eq 1
    set ma = 9
  end
  if $n eq 2
    set mb = 9
  end
  if $n eq 3
    set mc = 9
  end
  if $n eq 4
    set md = 9
  end
  let mmax = $ma
  let mt = $mb
  if mt > mmax
    let mmax = mt
  end
  let mt = $mc
  if mt > mmax
    let mmax = mt
  end
  let mt = $md
  if mt > mmax
    let mmax = mt
  end
  if $n gt 0
    if mmax ne 9
      set mbad = 1
    end
  end
end
if $mbad gt 0
  echo "summer_measurement_failed = 1"
else
  echo "mult_supply_max_ma = $&mmax"
end
* all codes 0
foreach t c p fl fr
  foreach b 3 2 1 0
    alter v{$t}{$b} dc = 0
  end
end
op
let cm0 = (v(sump) + v(sumn))/2
let e0 = abs(cm0 - v(vcms))*1000
set se0 = "$&e0"
let i0 = -i(vds)*1000
echo "sum_cm_all0_v = $&cm0"
echo "summer_supply_all0_ma = $&i0"
* cursor +14 alone (magnitude 1110)
let vh = v(vdd)
alter vc3 dc = $&vh
alter vc2 dc = $&vh
alter vc1 dc = $&vh
op
let cm14 = (v(sump) + v(sumn))/2
let e14 = abs(cm14 - v(vcms))*1000
echo "sum_cm_c14_v = $&cm14"
* DR1: the largest distance of the summing-node CM from vcms over the three code sets, in mV
* (each op starts a new plot, so the earlier two travel as variables). The same lines take the
* known sets first (n = 1..3: 4 9 6, 9 6 4, 4 6 9 mV, largest 9 in each place), then the bench's
* (n = 0).
set dbad = 0
foreach n 1 2 3 0
  if $n eq 1
    set ea = 4
    set eb = 9
    set ec = 6
  end
  if $n eq 2
    set ea = 9
    set eb = 6
    set ec = 4
  end
  if $n eq 3
    set ea = 4
    set eb = 6
    set ec = 9
  end
  if $n eq 0
    set ea = "$se15"
    set eb = "$se0"
    set ec = e14
  end
  let emax = $ea
  let e0b = $eb
  let e14b = $ec
  if e0b > emax
    let emax = e0b
  end
  if e14b > emax
    let emax = e14b
  end
  if $n gt 0
    if emax ne 9
      set dbad = 1
    end
  end
end
if $dbad gt 0
  echo "summer_measurement_failed = 1"
else
  echo "sum_cm_err_mv = $&emax"
end
.endc
.end
