* gains: the four multipliers' code tables for the model (g_c, g_p, g_fl, g_fr): the DC gain of
* each multiplier at each code -15..+15, in place on the summer, the other three taps at 0.
* Body of a deck that benches/model.sh completes in the run folder (kit header and cells).
* Circuit: the summer with its bias (bias_gen) and its load. At DC the slicers' inputs are gates
* that draw no current, so the three slicers (and the ladder behind the error one) are left out.
* Each input pair sits at vcm (bias_gen's replica of rx_in's output CM, where rx_in, the delay line
* and the CR differentiators hold their outputs) through 250 ohm a side (rx_in's load); the tap
* swept gets +/-100 mV differential on top (benches/mult.sp's levels). Gain at a code =
* (Vd(+100 mV) - Vd(-100 mV)) / 0.2 V with Vd = v(sump) - v(sumn).
* Code pins: static levels decoded from the bench's code source vk (sign-magnitude) by behavioural
* sources on the pins, a stimulus only (registers in the lane); one DC sweep per tap: vk -15..15
* inside, the input step outside.
* Output: gains_<tap>.txt ("code gain", 31 lines) for tap = c p fl fr.
* Run time, CPU-s, one thread, schematic, tt / ss_hot / ff_cold (the bench prints each run's as
* char_cpu_s_<run>): 17.5 / 13.2 / 11.6 on the cells before mult's replica-unit loop and mult_bit's
* ordered switches (this machine at a load of 8-10 on its 8 cores); 52 / 41 / 209 in the model bench
* of the CI run of 0b81bc1. Hand runs of this deck on the cells of c71809b (a load of 4-7): tt 75.8
* CPU-s, 8,654 Newton iterations for the 248 points and none to gmin stepping; ff_cold 310.4, every
* point to gmin stepping. Under signoff's start-up (ngbehavior=hsa) each point of a dc sweep is an
* operating point from the junction guess (doc/failures.md): ~35 iterations a point at tt, each
* dearer with mult_bit's 27 devices a bit. At ff_cold plain Newton iteration fails on mult_bit's
* W=1 single-finger switches XScn and XSbn (doc/failures.md). A reltol 1e-7 run gave the same
* tables line for line at tt. Tried and not kept: both switches as two 0.5 um fingers (56 of the
* 248 points to gmin stepping, 191.1 -> 66.5 CPU-s on scratch copies of this deck run at the same
* time, load 4-8, the same tables to 1e-12; but the lane's own operating point at ff_cold then
* failed source stepping as well, doc/failures.md); the summing node's nodesets, as on
* benches/mult.sp (with reltol 1e-5 9,168 iterations, with 1e-6 9,184, against 8,654; 96.7 and
* 100.5 CPU-s, not side by side; the same tables to 7e-13; from the run's own operating point 8,960
* against 8,654): here, without the slicers' loads and with the other taps at 0, they save no
* iterations, and each nodeset costs time in every iteration it holds; device bypass (tt 29.8 ->
* 24.7 CPU-s, the same tables, but on the mult bench's deck it ended sweeps at ff_cold on a false
* operating point); KLU (twice the iterations).
Vd vdd 0 {vdd}
Xbias vbn vcas vcm vcms vdd 0 bias_gen
vk kc 0 0
vdif dif 0 0.1
vs_c s_c 0 1
vs_p s_p 0 0
vs_fl s_fl 0 0
vs_fr s_fr 0 0
.func km(x) = floor(abs(x) + 0.5)
.func kb3(x) = km(x) > 7.5 ? 1 : 0
.func kb2(x) = km(x) - 8*kb3(x) > 3.5 ? 1 : 0
.func kb1(x) = km(x) - 8*kb3(x) - 4*kb2(x) > 1.5 ? 1 : 0
.func kb0(x) = km(x) - 8*kb3(x) - 4*kb2(x) - 2*kb1(x) > 0.5 ? 1 : 0
* one tap's inputs and code pins: the swept tap (s = 1) gets the step and the code, the others
* sit at the CM with code 0
.subckt tapdrv sel kc dif vcm inp inn b4 b3 b2 b1 b0 vdd
Bp ip 0 V = v(vcm) + v(sel)*v(dif)/2
Bn in 0 V = v(vcm) - v(sel)*v(dif)/2
Rp ip inp 250
Rn in inn 250
B4 b4 0 V = v(sel) > 0.5 ? (v(kc) < -0.5 ? v(vdd) : 0) : 0
B3 b3 0 V = v(sel) > 0.5 ? v(vdd)*kb3(v(kc)) : 0
B2 b2 0 V = v(sel) > 0.5 ? v(vdd)*kb2(v(kc)) : 0
B1 b1 0 V = v(sel) > 0.5 ? v(vdd)*kb1(v(kc)) : 0
B0 b0 0 V = v(sel) > 0.5 ? v(vdd)*kb0(v(kc)) : 0
.ends tapdrv
Xdc s_c kc dif vcm cp cn c4 c3 c2 c1 c0 vdd tapdrv
Xdp s_p kc dif vcm pp pn p4 p3 p2 p1 p0 vdd tapdrv
Xdfl s_fl kc dif vcm flp fln fl4 fl3 fl2 fl1 fl0 vdd tapdrv
Xdfr s_fr kc dif vcm frp frn fr4 fr3 fr2 fr1 fr0 vdd tapdrv
Xsum cp cn pp pn flp fln frp frn sump sumn c4 c3 c2 c1 c0 p4 p3 p2 p1 p0
+ fl4 fl3 fl2 fl1 fl0 fr4 fr3 fr2 fr1 fr0 vcas vcms vdd 0 summer
.options reltol=1e-5
.control
foreach t c p fl fr
  foreach u c p fl fr
    alter vs_$u dc = 0
  end
  alter vs_$t dc = 1
  dc vk -15 15 1 vdif -0.1 0.1 0.2
  let vdi = v(sump) - v(sumn)
  let g = (vdi[31,61] - vdi[0,30]) / 0.2
  let i = 0
  while i < 31
    let k = i - 15
    let gk = g[i]
    if i = 0
      echo "$&k $&gk" > gains_{$t}.txt
    else
      echo "$&k $&gk" >> gains_{$t}.txt
    end
    let i = i + 1
  end
end
.endc
