ladder: threshold DAC, all 32 codes at DC (thp - thn, CM against vcms, monotonicity, current)
* The error slicer's threshold pair is the ladder's load (gates only: no DC load, so the DC
* figures need no slicer here; kickback settling is measured in benches/slicer.sp).
* vcms from bias_gen (cells/bias_gen.spice), as in the lane.
.include ../cells/ladder.spice
.include ../cells/bias_gen.spice
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Xbg vbn vcas vcm vcms vdd vss bias_gen
* code bits: static CMOS levels; code t is held from 20t to 20t+20 ns (binary count, 100 ps edges)
Vt0 t0 0 PULSE(0 {vdd}  20n 100p 100p  19.9n  40n)
Vt1 t1 0 PULSE(0 {vdd}  40n 100p 100p  39.9n  80n)
Vt2 t2 0 PULSE(0 {vdd}  80n 100p 100p  79.9n 160n)
Vt3 t3 0 PULSE(0 {vdd} 160n 100p 100p 159.9n 320n)
Vt4 t4 0 PULSE(0 {vdd} 320n 100p 100p 319.9n 640n)
* the ladder on its own supply, so ladder_ma is its current alone
Vdl vddl 0 {vdd}
XL t4 t3 t2 t1 t0 thp thn vcms vddl vss ladder
.control
* Steps of at most 0.2 ns (tstep, no tmax). Cost at tt (schematic, hand run of signoff's deck, a
* shared 8-core machine at a load of 13-15): 13.6 CPU-s, 3,480 time points (13.4 CPU-s at ff_cold).
* Against a reference run (reltol 1e-4, steps of at most 0.1 ns: 16.9 CPU-s) this setting reads thp
* and thn within 2 uV; steps of at most 1 ns (3.8 CPU-s) moved them by up to 22 uV, ladder_max_mv by
* 0.002 mV and ladder_ma further from the reference: kept as it is.
tran 0.2n 640n
let thd = vector(32)
let cme = vector(32)
let code = 0
* each code read 1 ns before its window ends
while code < 32
  let tt = code*20e-9 + 19e-9
  meas tran thp$&code find v(thp) at=$&tt
  meas tran thn$&code find v(thn) at=$&tt
  meas tran vcm$&code find v(vcms) at=$&tt
  let thd[code] = 1000*(thp$&code - thn$&code)
  let cme[code] = 1000*abs((thp$&code + thn$&code)/2 - vcm$&code)
  let code = code + 1
end
let nonmono = 0
let k = 1
while k < 32
  if thd[k] <= thd[k-1]
    let nonmono = nonmono + 1
  end
  let k = k + 1
end
meas tran ladder_ma_avg avg i(Vdl) from=1n to=639n
let ladder_min_mv = thd[0]
let ladder_max_mv = thd[31]
let ladder_nonmonotonic = nonmono
let ladder_step_mv = (thd[31] - thd[0])/31
let ladder_cm_err_mv = maximum(cme)
let ladder_ma = -1000*ladder_ma_avg
echo "thp-thn (mV) by code 0..31:"
print thd[0] thd[1] thd[2] thd[3] thd[15] thd[16] thd[30] thd[31]
print ladder_min_mv ladder_max_mv ladder_nonmonotonic ladder_step_mv ladder_cm_err_mv ladder_ma
.endc
.end
