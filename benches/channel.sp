* channel: S21, FEXT, DC resistance and 1-UI pulse response of ch_25mm (50 ohm system)
.include ../channel/ch_25mm.spice
* 50 ohm ports are the definition of S21 here (plain resistors: reference ports, not IP).
* Source open-circuit amplitude 1 V, so the received voltage is S21*Vs/2.
* Pulse and step edges: 40 ps 20-80% = 66.67 ps 0-100% linear ramps.
* Instance 1: victim driven, 1-UI (500 ps) pulse; AC: victim S21.
Vs1 s1 0 dc 0 ac 1 pwl(0 0 100p 0 166.67p 1 600p 1 666.67p 0)
Rs1 s1 tv1 50
Rtl1 tl1 0 50
Rtr1 tr1 0 50
Rtc1 tc1 0 50
Rrl1 rl1 0 50
Rrv1 rv1 0 50
Rrr1 rr1 0 50
Rrc1 rc1 0 50
X1 tl1 tv1 tr1 tc1 rl1 rv1 rr1 rc1 0 ch_25mm
* Instance 2: left aggressor driven, step; victim far end (FEXT) and near end (NEXT).
Vs2 s2 0 dc 0 ac 1 pwl(0 0 100p 0 166.67p 1)
Rs2 s2 tl2 50
Rtv2 tv2 0 50
Rtr2 tr2 0 50
Rtc2 tc2 0 50
Rrl2 rl2 0 50
Rrv2 rv2 0 50
Rrr2 rr2 0 50
Rrc2 rc2 0 50
X2 tl2 tv2 tr2 tc2 rl2 rv2 rr2 rc2 0 ch_25mm
* Instance 3: clock driven, step; its loss and delay against the victim's.
Vs3 s3 0 dc 0 ac 1 pwl(0 0 100p 0 166.67p 1)
Rs3 s3 tc3 50
Rtl3 tl3 0 50
Rtv3 tv3 0 50
Rtr3 tr3 0 50
Rrl3 rl3 0 50
Rrv3 rv3 0 50
Rrr3 rr3 0 50
Rrc3 rc3 0 50
X3 tl3 tv3 tr3 tc3 rl3 rv3 rr3 rc3 0 ch_25mm
.control
set wr_singlescale
set wr_vecnames
* DC: 1 V on the victim's and the clock's source; Rdc = (V(tx) - V(rx)) / (V(rx)/50)
dc vs1 1 1 1
let rdc_ohm = (v(tv1) - v(rv1)) / (v(rv1) / 50)
print rdc_ohm
dc vs3 1 1 1
let rdc_ck_ohm = (v(tc3) - v(rc3)) / (v(rc3) / 50)
print rdc_ck_ohm
* AC on a uniform 10 MHz grid from DC to 40 GHz (the pulse check's inverse DFT needs it)
ac lin 4001 0 40e9
let s21 = 2*v(rv1)
let s21_re = real(s21)
let s21_im = imag(s21)
let fext = 2*v(rv2)
let fext_re = real(fext)
let fext_im = imag(fext)
let s21ck = 2*v(rc3)
let s21ck_re = real(s21ck)
let s21ck_im = imag(s21ck)
wrdata channel_s21.txt s21_re s21_im fext_re fext_im s21ck_re s21ck_im
* index 100 is 1 GHz on this grid
let s21_db_1ghz = db(s21[100])
let s21ck_db_1ghz = db(s21ck[100])
let fext_db_1ghz = db(fext[100])
let ckphase_ps_1ghz = (cph(s21[100]) - cph(s21ck[100])) / (2*pi*1e9) * 1e12
print s21_db_1ghz s21ck_db_1ghz fext_db_1ghz ckphase_ps_1ghz
* transient: pulse response, FEXT and NEXT of a step, clock skew
tran 1p 6n 0 1p
let v_pulse = v(rv1)
wrdata channel_pulse.txt v_pulse
meas tran pulse_peak_v max v(rv1)
meas tran agg_final_v find v(rl2) at=6n
meas tran fext_min_v min v(rv2)
meas tran fext_max_v max v(rv2)
meas tran next_max_v max v(tv2)
let fext_pct = 100 * fext_min_v / agg_final_v
let fext_pos_pct = 100 * fext_max_v / agg_final_v
let next_pct = 100 * next_max_v / agg_final_v
print fext_pct fext_pos_pct next_pct
meas tran t_src when v(tl2)=0.2 rise=1
meas tran t_agg when v(rl2)=0.2 rise=1
meas tran t_ck when v(rc3)=0.2 rise=1
let delay_ps = (t_agg - t_src) * 1e12
let skew_ck_ps = (t_ck - t_agg) * 1e12
print delay_ps skew_ck_ps
.endc
.end
