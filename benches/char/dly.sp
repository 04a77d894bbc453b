* dly: the delay line's table for the model (dly_ps, ld = 0..15): input-to-output delay of the
* differential zero crossings, the mean of a rising and a falling edge, at each load code.
* Body of a deck that benches/model.sh completes in the run folder (kit header and cells).
* Source: the victim pad as the lane sees it: a bench source 0..VDD with a 100 ps ramp (the
* channel's received edge) behind 72 ohm (the driver's 50 ohm plus the line's 22 ohm of DC
* resistance) onto the pad's 200 fF of pad and ESD and rx_term, so the pad swings ~1.06 V..VDD as
* in the lane; vref from vref_gen (vr = 8) and the bias from bias_gen, as in cells/lane.spice.
* Chain: rx_in -> dly_line (the block measured) -> the post multiplier; rx_in also drives the
* cursor multiplier and its top-level wire (cells/lane.spice). Both multipliers at code +15 (their
* largest input load), their outputs into a summer-like load (res_high_po w=2 l=1.35 to VDD a side).
* Codes: ld steps every 3 ns (k-th slot [3k, 3k+3) ns holds ld = k, register-like 50 ps edges);
* in each slot the pad rises at +0.6 ns and falls at +1.8 ns, so each edge leaves the line after
* >= 1.1 ns of settled level (its step settles within ~1 ns).
* Check of the measurement: two ideal pulses 250 ps apart go through the same lines at every code
* and must give 250.0 +/- 0.5 ps (catches a swapped edge, a sign or a factor of 2), else the run
* prints dly_failed and no table.
* Output: dly.txt, one line "ld delay_ps rise_ps fall_ps" a code.
* Run time, CPU-s, one thread, schematic, tt / ss_hot / ff_cold:
*   19.4 / 12.7 / 10.5
* (this machine at a load of 8-10 on its 8 cores; the bench prints each run's as char_cpu_s_<run>).
Vd vdd 0 {vdd}
Xbias vbn vcas vcm vcms vdd 0 bias_gen
Xvref vref vdd 0 0 0 vdd 0 vref_gen
Vpad src 0 PULSE(0 {vdd} 0.6n 100p 100p 1.1n 3n)
Rpad src pad 72
Cpad pad 0 200f
Xterm pad vdd 0 rx_term
Xin pad vref cvp cvn vbn vdd 0 rx_in
Cw_cvp cvp 0 15f
Cw_cvn cvn 0 15f
* ld: slot k holds ld = k (binary count)
Vl0 ld0 0 PULSE(0 {vdd} 3n 50p 50p 2.95n 6n)
Vl1 ld1 0 PULSE(0 {vdd} 6n 50p 50p 5.95n 12n)
Vl2 ld2 0 PULSE(0 {vdd} 12n 50p 50p 11.95n 24n)
Vl3 ld3 0 PULSE(0 {vdd} 24n 50p 50p 23.95n 48n)
Xdly cvp cvn dp dn ld3 ld2 ld1 ld0 vbn vdd 0 dly_line
* cursor and post multipliers at +15 (s = 0, m = 1111) into their summing-node load
Xmc cvp cvn sp sn 0 vdd vdd vdd vdd vcas vdd 0 mult
Xmp dp dn sp sn 0 vdd vdd vdd vdd vcas vdd 0 mult
XRLp vdd sp 0 sky130_fd_pr__res_high_po w=2 l=1.35
XRLn vdd sn 0 sky130_fd_pr__res_high_po w=2 l=1.35
* measurement check pulses, 250 ps apart
Vk1 k1 0 PULSE(-1 1 0.9n 40p 40p 0.86n 3n)
Vk2 k2 0 PULSE(-1 1 1.15n 40p 40p 0.86n 3n)

.options klu reltol=1e-3 abstol=1e-10 vntol=1e-5
.tran 1p 48n 0 20p
.control
run
let vi = v(cvp) - v(cvn)
let vo = v(dp) - v(dn)
let bad = 0
let c = 0
echo "# ld delay_ps rise_ps fall_ps" > dly.txt
while c < 16
  let ta = c*3e-9 + 0.3e-9
  let tb = c*3e-9 + 1.8e-9
  let tc = c*3e-9 + 3e-9
* a failed meas keeps its old value: each name is set to -1 first, which the check rejects
  let tir = -1
  let tor = -1
  let tif = -1
  let tof = -1
  let tk1 = -1
  let tk2 = -1
  meas tran tir when vi=0 rise=1 from=$&ta to=$&tb
  meas tran tor when vo=0 rise=1 from=$&ta to=$&tb
  meas tran tif when vi=0 fall=1 from=$&tb to=$&tc
  meas tran tof when vo=0 fall=1 from=$&tb to=$&tc
  meas tran tk1 when v(k1)=0 rise=1 from=$&ta to=$&tb
  meas tran tk2 when v(k2)=0 rise=1 from=$&ta to=$&tb
  let dr = (tor - tir)*1e12
  let df = (tof - tif)*1e12
  let dk = (tk2 - tk1)*1e12
  let d = (dr + df)/2
  let ok = (dr gt 100) * (dr lt 1500) * (df gt 100) * (df lt 1500) * (abs(dk - 250) lt 0.5)
  if ok < 0.5
    let bad = bad + 1
    echo "dly: ld $&c has no valid crossing pair (rise $&dr ps, fall $&df ps, check $&dk ps)"
  end
  echo "$&c $&d $&dr $&df" >> dly.txt
  let c = c + 1
end
if bad > 0.5
  echo "dly_failed = $&bad"
end
.endc
