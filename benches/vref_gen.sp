vref_gen: level, ratio to VDD, power-up settling, and error against the loaded pad mid-level (schematic)
.include ../cells/vref_gen.spice
.include ../cells/rx_term.spice
.include ../cells/rx_in.spice
.include ../cells/bias_gen.spice
* Supply: ramps 0 -> VDD in 10 ns at t = 0 (power-up), through 0.5 ohm of supply network.
Vsup vsup 0 pwl(0 0 10n {vdd})
Rsup vsup vdd 0.5
Xdut vref vdd 0 0 0 vdd 0 vref_gen
* Load: the next stage, rx_in's ref gate, with rx_in biased and its line input at the mid-level
Xbias vbn vcas vcm vcms vdd 0 bias_gen
Vin inx 0 {0.7917*vdd}
Xin inx vref outp outn vbn vdd 0 rx_in
Rlp outp 0 100k
Rln outn 0 100k
* The pad's '0' level as the lane makes it: rx_term to VDD, the line's 20 ohm DC resistance and an
* SST leg pulling to ground through the same 50 ohm res_high_po bank (its Rout tracks rx_term,
* DR10). '1' = VDD, so the received mid-level is (VDD + pad0)/2.
Xterm pad0 vdd 0 rx_term
Rdc pad0 line0 20
Xdrv line0 0 0 rx_term
.control
tran 1n 1.5u
let vfin = v(vref)[length(v(vref))-1]
let vdfin = v(vdd)[length(v(vdd))-1]
let ratio = vfin/vdfin
let mid = (vdfin + v(pad0)[length(v(pad0))-1])/2
let err = 1e3*(vfin - mid)
echo "vref_v = $&vfin"
echo "vref_ratio = $&ratio"
echo "vref_mid_err_mv = $&err"
* settling: the last time vref is more than 1 mV from its final value
let dv = abs(v(vref) - vfin)
meas tran tset when dv=1e-3 fall=last
let ts = tset*1e9
echo "settle_ns = $&ts"
.endc
.end
