# Design review: what shows each finding

The findings DR1 to DR11 of the design review of the architecture, and what in the project shows
that each is handled: the bench or test, the run, and its result. Figures are from the transistor
schematics (ngspice on the kit's models) at the corners named; runs are `signoff sim
signoff/gwafir.toml BENCH --corner C` (or `make bench B=BENCH CORNER=C`). A finding that waits for a
part not built yet is listed as not yet shown, and stands in `signoff/pending`.

| id | finding (short) | what shows it | run | result |
|---|---|---|---|---|
| DR1 | summing-node CM must stay at vcms for every code set | `summer` bench: CM at all +15, all 0 and cursor +14 alone, and `sum_cm_err_mv` (row `dr1_sum_cm`, at most 50 mV); `lane` bench: `sum_cm_v` at the chosen codes | summer and lane at tt, ss_hot, ff_cold | summer: 1.348 / 1.361 / 1.357 V against vcms 1.350 V at tt (worst 10.7 mV); worst 16.9 mV at ss_hot, 7.4 mV at ff_cold; lane at its codes: 1.349 / 1.290 / 1.411 V against 1.350 / 1.283 / 1.418 V. Met |
| DR2 | vref at the loaded mid-level (within +/-25 mV) | `lane` bench: `vref_offset_mv` (rows `dr2_vref_offset_lo/hi`); `vref_gen` bench: `vref_mid_err_mv` | lane and vref_gen at tt, ss_hot, ff_cold | lane (transistor lane with its channel, neighbours switching): -2.6 / +8.7 / -15.8 mV. vref_gen against the computed mid-level: -0.02 / +9.7 / -12.2 mV. Met. The mixed-lot case (TX and RX resistors at opposite corners) is open: doc/design_review.rst, case 2 |
| DR3 | clock duty independent of vref and level errors (<= 3%) | `clk_rx` bench: duty error, and with the pad's DC level moved by 75 mV (row `dr3_clk_rx_duty`) | clk_rx and clk_buf at tt, ss_hot, ff_cold | clk_rx: 0.08 / 0.02 / 0.13 % with the 75 mV shift (0.08 / 0.01 / 0.13 % without); CMOS ck after clk_buf (row `dr3_ck_duty`, its CML input from a bench source): 0.04 / 0.03 / 0.37 %. Met |
| DR4 | clock delay range >= 800 ps and step <= 26 ps at ff_cold; closed pass window | `clk_dly` bench (rows `clkdly_range`, `clkdly_step`, `clkdly_monotonic`) | clk_dly tt, ss_hot, ff_cold | range 979 / 1145 / 800.8 ps, largest step at ff_cold 25.98 ps, monotonic. The window search is the logic's: not yet shown (`logic` cases) |
| DR5 | cd moves one LSB a word; no runt on a one-LSB step | `clk_buf` bench: shortest ck pulse when its input's phase steps by 26 ps (row `dr5_min_pulse`, at least 400 ps); RTL check of one LSB a word | clk_buf tt, ss_hot, ff_cold | 474 / 474 / 470 ps: no runt in clk_buf. Not yet shown: the RTL check (logic not built) and a transient of clk_dly itself switching its code |
| DR6 | rx_in bandwidth >= 2.5 GHz into its real loads, <= 3 mA | `rx_in` bench with the real cursor multiplier, two cr_diff into FEXT multipliers and the delay line's input (rows `dr6_rx_in_bw`, `rx_in_current`) | rx_in tt, ss_hot, ff_cold | 4.04 / 3.63 / 4.57 GHz; 2.84 mA at tt. Met |
| DR7 | dLev loop leaves the cursor at 13-14 | `logic` cases from t = 0 and t = 31 | - | not yet shown: the logic is not built |
| DR8 | a dead lane is flagged; taps towards it stay 0 | `logic` case with a dead lane | - | not yet shown: the logic is not built |
| DR9 | the model-row fault is the ladder crossed; the CR slip is a sweep case | the fault on `training`; the sweep record | - | not yet shown: the model, logic and sweep are not built |
| DR10 | Rout and Rt within the kit's -18/+21%; driver poly >= 80% of Rout | `sst_drv` bench (`rout_pd_ohm`, `rout_pu_ohm`), `rx_term` bench (`rt_ohm`) (rows `dr10_*`) | sst_drv, rx_term at tt, ss_hot, ff_cold | Rout pull-down 49.95 / 60.06 / 41.33 ohm, pull-up 49.96 / 59.23 / 41.95 ohm, Rt 49.98 / 59.47 / 41.93 ohm: all within 41.0-60.5 ohm (thin margins: 0.3-0.4 ohm at the ends). The pull-down leg needed its NMOS at ~3% of Rout, not 20% (docs/failures.md) |
| DR11 | energy sub-budgets add up; neighbours' terminations not counted | `lane` bench: each supply's share beside `energy_pj_per_bit`; neighbours on `vdd_nb`, not counted | lane tt (ss_hot, ff_cold) | 36.0 pJ/bit at tt: driver 2.0, receiver 17.3, clock path 16.7 (budgets 8.5, 16, 15; limit 55); 28.9 at ss_hot, 45.1 at ff_cold. The receiver and the clock path exceed their sub-budgets (signoff/pending `energy_shares`) |
