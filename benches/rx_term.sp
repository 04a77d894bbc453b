rx_term: DC resistance of the pad termination, and its impedance at 1 GHz (schematic)
.include ../cells/rx_term.spice
Vdd vdd 0 {vdd}
X1 pad vdd 0 rx_term
* test current at the mean '0' current of a 0.75 V swing (15 mA at '0', half of it on average);
* a 1 mA AC current gives |Z| at 1 GHz with the bodies' substrate capacitance and the pad wire
Ip pad 0 dc 7.5m ac 1m
* Cost (schematic, hand run of signoff's deck, a shared 8-core machine at a load of 13-15):
* 0.27 CPU-s at tt, 0.26 at ff_cold: an operating point and three AC points.
.control
op
let rt = (v(vdd) - v(pad)) / 7.5e-3
echo "rt_ohm = $&rt"
ac lin 3 0.5e9 1.5e9 
let zac = mag(v(pad)) / 1e-3
let z1 = zac[1]
echo "rt_1ghz_ohm = $&z1"
.endc
.end
