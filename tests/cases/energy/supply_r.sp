energy test: a 1k resistor on a 1.8 V source, for the sign and format of ngspice's currents
* Known answer: the source delivers 1.8 mA (ngspice writes i(vdd) = -1.8 mA), 3.24 mW,
* 1.62 pJ/bit at 2 Gb/s. Read by tests/tools/test_energy.sh.
vdd vdd 0 1.8
rload vdd 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 10p 2n
wrdata supply_r.txt i(vdd) v(vdd)
.endc
.end
