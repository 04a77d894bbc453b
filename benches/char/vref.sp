* vref: the vref for each trim code vr = 0..15 (vref_mv of the model's parameter file), DC.
* Body of a deck that benches/model.sh completes in the run folder (kit header and cells).
* vref_gen on the lane supply, loaded as in cells/lane.spice by the victim rx_in's ref gate (rx_in
* biased from bias_gen, its input at the pad's mid-level through rx_term); at DC that load draws
* no current, so the figure is the divider's own point. Code pins are static register levels.
* Prints vref_mv_vr<k> = value for k = 0..15.
* Run time, CPU-s, one thread, schematic, tt / ss_hot / ff_cold:
*   0.8 / 0.5 / 0.8
* (this machine at a load of 8-10 on its 8 cores; the bench prints each run's as char_cpu_s_<run>).
.func bitb(k, w) = floor(abs(k)/w) - 2*floor(abs(k)/(2*w))
.param vr_code=8
Vd vdd 0 {vdd}
Xbias vbn vcas vcm vcms vdd 0 bias_gen
Vvr3 vr3 0 {vdd*bitb(vr_code, 8)}
Vvr2 vr2 0 {vdd*bitb(vr_code, 4)}
Vvr1 vr1 0 {vdd*bitb(vr_code, 2)}
Vvr0 vr0 0 {vdd*bitb(vr_code, 1)}
Xvref vref vr3 vr2 vr1 vr0 vdd 0 vref_gen
* the pad at its loaded mid-level (~0.79 VDD) through the line's 72 ohm onto rx_term
Vpad src 0 {0.585*vdd}
Rpad src pad 72
Xterm pad vdd 0 rx_term
Xin pad vref outp outn vbn vdd 0 rx_in
.control
let k = 0
while k < 16
  alterparam vr_code = $&k
  reset
  op
  let v = v(vref)*1e3
  echo "vref_mv_vr$&k = $&v"
  let k = k + 1
end
.endc
