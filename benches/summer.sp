* summer: AC bandwidth from each input at all codes +15, summing-node CM over code sets, supply
* The summer with its four multipliers and three slicer loads. Each input pair in turn is driven
* differentially (ac +-0.5 on its two sides) from 250 ohm a side (rx_in's output resistance),
* CM 1.42 V; the other inputs sit at that CM through the same resistors. Prints bw_ghz once per
* input (c, p, fl, fr; -3 dB of v(sump)-v(sumn) from its 1 MHz value), sum_cm_all15_v,
* sum_cm_all0_v, sum_cm_c14_v (CM of sump/sumn at all +15, all 0, cursor +14 alone),
* summer_supply_all15_ma and summer_supply_all0_ma, cursor_gain_15 (1 MHz), and sum_cm_err_mv,
* the largest |CM - vcms| over those three code sets (DR1).
* vcas and vcms from bias_gen (the multipliers need vcas = 0.90 VDD, see cells/mult.spice).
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
* the cursor first (its low-frequency gain is the cursor gain at +15), then the other three inputs
alter vcp ac = 0.5
alter vcn ac = -0.5
ac dec 40 1e6 20e9
let vdm = mag(v(sump) - v(sumn))
let tgt = vdm[0]/sqrt(2)
meas ac bw_c_hz when vdm = $&tgt fall = 1
let bwg = bw_c_hz/1e9
echo "bw_ghz = $&bwg"
let g0 = vdm[0]
echo "cursor_gain_15 = $&g0"
alter vcp ac = 0
alter vcn ac = 0
foreach t p fl fr
  alter v{$t}p ac = 0.5
  alter v{$t}n ac = -0.5
  ac dec 40 1e6 20e9
  let vdm = mag(v(sump) - v(sumn))
  let tgt = vdm[0]/sqrt(2)
  meas ac bw_{$t}_hz when vdm = $&tgt fall = 1
  let bwg = bw_{$t}_hz/1e9
  echo "bw_ghz = $&bwg"
  alter v{$t}p ac = 0
  alter v{$t}n ac = 0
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
* (each op starts a new plot, so the earlier two travel as variables)
let emax = $se15
let e0b = $se0
if e0b > emax
  let emax = e0b
end
if e14 > emax
  let emax = e14
end
echo "sum_cm_err_mv = $&emax"
.endc
.end
