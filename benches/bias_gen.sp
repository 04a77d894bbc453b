bias_gen: operating point of the lane's bias voltages, and the reference current
.include ../cells/bias_gen.spice
Vdd vdd 0 {vdd}
X1 vbn vcas vcm vcms vdd 0 bias_gen
* a tail as the blocks use it (nfet_01v8 W=20 L=0.5, ~1 mA at tt) into a drain at 0.6 V
Vt dt 0 0.6
XMt dt vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Cost (schematic, hand run of signoff's deck, a shared 8-core machine at a load of 13-15):
* 0.28 CPU-s at tt, 0.20 at ff_cold: a three-point DC sweep.
.dc Vt 0.5 0.7 0.1
.meas dc bias_vbn_v find v(vbn) at=0.6
.meas dc bias_vcas_v find v(vcas) at=0.6
.meas dc bias_vcm_v find v(vcm) at=0.6
.meas dc bias_vcms_v find v(vcms) at=0.6
.meas dc itail find i(Vt) at=0.6
.meas dc isup find i(Vdd) at=0.6
.meas dc bias_tail20_ua param='-itail*1e6'
.meas dc bias_ma param='-isup*1e3'
.end
