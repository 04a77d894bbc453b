* ladder: the error slicer's threshold table for the model (ladder_mv: thp - thn for t = 0..31), DC.
* Body of a deck that benches/model.sh completes in the run folder (kit header and cells).
* The ladder on the lane supply with vcms from bias_gen, loaded by the error slicer's threshold
* pair (cells/slicer.spice, clk at VDD as in benches/char/steps.sp; gates: no DC load).
* Code pins: static levels decoded from the bench's code source vk by behavioural sources on the
* pins, a stimulus only (registers in the lane); one DC sweep, vk = 0..31.
* Output: ladder.txt ("t mV", 32 lines).
* Run time, CPU-s, one thread, schematic, tt / ss_hot / ff_cold:
*   2.1 / 1.5 / 8.4
* (this machine at a load of 8-10 on its 8 cores; the bench prints each run's as char_cpu_s_<run>).
Vd vdd 0 {vdd}
Xbias vbn vcas vcm vcms vdd 0 bias_gen
vk kc 0 0
.func lb(x, w) = floor(floor(x + 0.5)/w) - 2*floor(floor(x + 0.5)/(2*w))
B4 t4 0 V = v(vdd)*lb(v(kc), 16)
B3 t3 0 V = v(vdd)*lb(v(kc), 8)
B2 t2 0 V = v(vdd)*lb(v(kc), 4)
B1 t1 0 V = v(vdd)*lb(v(kc), 2)
B0 t0 0 V = v(vdd)*lb(v(kc), 1)
Xlad t4 t3 t2 t1 t0 thp thn vcms vdd 0 ladder
* the error slicer, inputs at the summing node's CM
Vck ck 0 {vdd}
Xslx vcms vcms thp thn 0 ck qx qxb vdd 0 slicer
.options reltol=1e-5
.control
dc vk 0 31 1
let th = (v(thp) - v(thn))*1e3
let i = 0
while i < 32
  let v = th[i]
  if i = 0
    echo "$&i $&v" > ladder.txt
  else
    echo "$&i $&v" >> ladder.txt
  end
  let i = i + 1
end
.endc
