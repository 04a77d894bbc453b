prbs_pwl test: the PRBS7 source of tools/prbs_pwl through 50 ohm into 50 ohm
* prbs.inc is written next to this deck by tests/tools/test_prbs_pwl.sh (0 / 1.8 V levels),
* so v(rx) swings 0 / 0.9 V: an eye of 900 mV, with the lag and width set by the source.
.include prbs.inc
rs a rx 50
rt rx 0 50
.control
set wr_singlescale
set wr_vecnames
tran 5p 70.5n
wrdata line_load.txt v(rx)
.endc
.end
