# Crossed corners: each block's bench at the crossings of the specification's ranges

Written by `benches/crossed.sh` (`make crossed`) from the runs it made; regenerate it, do not edit it.
Each run is `signoff sim benches/corners.toml BENCH --corner CORNER` on the schematics (ngspice, the kit's
models at the corner), one sample, no mismatch. Run names are `BENCH/CORNER`, kept in `build/crossed/`.

Corners (from `benches/corners.toml`):

- `x_ss_cold`: process=ss vdd=1.71 temp=-40 res=high cap=high
- `x_ff_hot`: process=ff vdd=1.71 temp=125 res=low cap=low
- `x_ss_rclo`: process=ss vdd=1.71 temp=125 res=low cap=low
- `x_ff_rchi`: process=ff vdd=1.89 temp=-40 res=high cap=high

| bench | row | limit | x_ss_cold | x_ff_hot | x_ss_rclo | x_ff_rchi | from |
|---|---|---|---|---|---|---|---|
| sst_drv | dr10_rout_pd_lo | at least 41 | 54.98549 ohm, met | 45.73529 ohm, met | 45.84344 ohm, met | 54.57624 ohm, met | schematic |
| sst_drv | dr10_rout_pd_hi | at most 60.5 | 54.98549 ohm, met | 45.73529 ohm, met | 45.84344 ohm, met | 54.57624 ohm, met | schematic |
| sst_drv | dr10_rout_pu_lo | at least 41 | 56.72549 ohm, met | 46.25384 ohm, met | 48.4348 ohm, met | 52.24043 ohm, met | schematic |
| sst_drv | dr10_rout_pu_hi | at most 60.5 | 56.72549 ohm, met | 46.25384 ohm, met | 48.4348 ohm, met | 52.24043 ohm, met | schematic |
| sst_drv | tx_edge | at most 80 | 67.911 ps, met | 50.143 ps, met | 53.212 ps, met | 62.463 ps, met | schematic |
| rx_term | dr10_rt_lo | at least 41 | 55.3604 ohm, met | 45.0136 ohm, met | 44.842 ohm, met | 55.5723 ohm, met | schematic |
| rx_term | dr10_rt_hi | at most 60.5 | 55.3604 ohm, met | 45.0136 ohm, met | 44.842 ohm, met | 55.5723 ohm, met | schematic |
| vref_gen | vref_settle | at most 1000 | 185.973 ns, met | 122.925 ns, met | 121.85 ns, met | 193.733 ns, met | schematic |
| rx_in | dr6_rx_in_bw | at least 2.5 | 27.7806 GHz, met | 4.01604 GHz, met | 4.48397 GHz, met | 3.79728 GHz, met | schematic |
| rx_in | rx_in_current | at most 3 | 2.42714 mA, met (row bound at tt only) | 2.6734 mA, met (row bound at tt only) | 2.56111 mA, met (row bound at tt only) | 3.00381 mA, over the bound (row bound at tt only) | schematic |
| cr_diff | cr_tau_lo | at least 20 | 36.82 ps, met | 21.9335 ps, met | 21.853 ps, met | 40.3801 ps, met | schematic |
| cr_diff | cr_tau_hi | at most 40 | 36.82 ps, met | 21.9335 ps, met | 21.853 ps, met | 40.3801 ps, **missed** | schematic |
| dly_line | dly_code0 | at most 470 | 406.077 ps, met (row bound at ss_hot only) | 340.95 ps, met (row bound at ss_hot only) | 339.753 ps, met (row bound at ss_hot only) | 399.297 ps, met (row bound at ss_hot only) | schematic |
| dly_line | dly_code15 | at least 530 | 729.43 ps, met (row bound at ff_cold only) | 599.81 ps, met (row bound at ff_cold only) | 601.66 ps, met (row bound at ff_cold only) | 723.355 ps, met (row bound at ff_cold only) | schematic |
| dly_line | dly_current | at most 4 | 2.31599 mA, met | 2.70093 mA, met | 2.52737 mA, met | 2.94625 mA, met | schematic |
| slicer | slicer_clk_q | at most 250 | 275.455 ps, **missed** | 205.1604 ps, met | 275.978 ps, **missed** | 164.6036 ps, met | schematic |
| slicer | slicer_kickback | at most 10 | 31.09781 mV, **missed** | 35.69637 mV, **missed** | 28.86137 mV, **missed** | 45.71517 mV, **missed** | schematic |
| slicer | slicer_function | at least 1 | 1 checks, met | 1 checks, met | 1 checks, met | 1 checks, met | schematic |
| ladder | ladder_range | at least 300 | 344.156 mV, met | 332.223 mV, met | 337.707 mV, met | 374.548 mV, met | schematic |
| ladder | ladder_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | schematic |
| clk_rx | dr3_clk_rx_duty | at most 3 | 0.0483502 %, met | 0.108001 %, met | 0.0895512 %, met | 0.0839003 %, met | schematic |
| clk_dly | clkdly_range | at least 800 | 1043.69 ps, met | 923 ps, met | 923.962 ps, met | 1010.57 ps, met | schematic |
| clk_dly | clkdly_step | at most 26 | 34.4 ps, over the bound (row bound at ff_cold only) | 30.685 ps, over the bound (row bound at ff_cold only) | 30.905 ps, over the bound (row bound at ff_cold only) | 33.248 ps, over the bound (row bound at ff_cold only) | schematic |
| clk_dly | clkdly_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | schematic |
| clk_buf | dr3_ck_duty | at most 3 | 1.5823 %, met | 0.171 %, met | 0.4589917 %, met | 0.5513253 %, met | schematic |
| clk_buf | ck_skew | at most 10 | 15.874 ps, **missed** | 1.73 ps, met | 4.65 ps, met | 5.53 ps, met | schematic |
| clk_buf | clk_dividers | at least 1 | 1 checks, met | 1 checks, met | 1 checks, met | 1 checks, met | schematic |
| clk_buf | dr5_min_pulse | at least 400 | 454.75 ps, met | 472.3 ps, met | 469.34 ps, met | 468.49 ps, met | schematic |
| demux | demux_order | at most 0 | 11 bits, **missed** | 0 bits, met | 0 bits, met | 0 bits, met | schematic |
| demux | demux_setup | at least 50 | 250 ps, met | 250 ps, met | 250 ps, met | 250 ps, met | schematic |
| demux | demux_hold | at least 50 | 262.5 ps, met | 437.5 ps, met | 350 ps, met | 437.5 ps, met | schematic |
| bias_gen | bias_vbn_v | no row | 1.0482, no row | 1.0783, no row | 1.1207, no row | 1.0449, no row | schematic |
| bias_gen | bias_vcas_v | no row | 1.539, no row | 1.539, no row | 1.539, no row | 1.701, no row | schematic |
| bias_gen | bias_vcm_v | no row | 1.3039, no row | 1.3429, no row | 1.3577, no row | 1.3886, no row | schematic |
| bias_gen | bias_vcms_v | no row | 1.2825, no row | 1.2825, no row | 1.2825, no row | 1.4175, no row | schematic |
| bias_gen | itail | no row | -0.00085959, no row | -0.0009156, no row | -0.00090365, no row | -0.0010239, no row | schematic |
| bias_gen | isup | no row | -0.000592, no row | -0.00066394, no row | -0.00064789, no row | -0.00071646, no row | schematic |
| bias_gen | bias_tail20_ua | no row | 859.59, no row | 915.6, no row | 903.65, no row | 1023.9, no row | schematic |
| bias_gen | bias_ma | no row | 0.592, no row | 0.66394, no row | 0.64789, no row | 0.71646, no row | schematic |
| summer | summer_bw | at least 1.4 | 1.47309 GHz, met | 1.88864 GHz, met | 1.63578 GHz, met | 1.70622 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 13.5368 mV, met | 21.6158 mV, met | 35.3267 mV, met | 5.4782 mV, met | schematic |
| mult | mult_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | schematic |
| mult | mult_linearity | at most 5 | 0.058 %, met | 0.09 %, met | 0.053 %, met | 0.092 %, met | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information only).

| bench | x_ss_cold | x_ff_hot | x_ss_rclo | x_ff_rchi |
|---|---|---|---|---|
| sst_drv | exit 0, 19 s | exit 0, 19 s | exit 0, 16 s | exit 0, 12 s |
| rx_term | exit 0, 2 s | exit 0, 1 s | exit 0, 2 s | exit 0, 1 s |
| vref_gen | exit 0, 2 s | exit 0, 2 s | exit 0, 2 s | exit 0, 2 s |
| rx_in | exit 0, 73 s | exit 0, 79 s | exit 0, 92 s | exit 1, 67 s |
| cr_diff | exit 0, 3 s | exit 0, 2 s | exit 0, 3 s | exit 1, 4 s |
| dly_line | exit 0, 25 s | exit 0, 21 s | exit 0, 23 s | exit 0, 19 s |
| slicer | exit 1, 110 s | exit 1, 125 s | exit 1, 103 s | exit 1, 104 s |
| ladder | exit 0, 11 s | exit 0, 18 s | exit 0, 22 s | exit 0, 16 s |
| clk_rx | exit 0, 61 s | exit 0, 31 s | exit 0, 26 s | exit 0, 41 s |
| clk_dly | exit 1, 302 s | exit 1, 303 s | exit 1, 268 s | exit 1, 385 s |
| clk_buf | exit 1, 22 s | exit 0, 16 s | exit 0, 17 s | exit 0, 18 s |
| demux | exit 1, 349 s | exit 0, 428 s | exit 0, 331 s | exit 0, 609 s |
| bias_gen | exit 0, 2 s | exit 0, 1 s | exit 0, 1 s | exit 0, 2 s |
| summer | exit 0, 3 s | exit 0, 4 s | exit 0, 5 s | exit 0, 8 s |
| mult | exit 0, 63 s | exit 0, 32 s | exit 0, 30 s | exit 0, 240 s |

## Findings

Written by hand from the runs above (2026-12-20, this tree before the afternoon's merge); kept by
`benches/crossed.sh` when it rewrites the tables. Figures are schematic figures from the runs named.
Scratch runs were made on copies of the tree under `build/scratch/` and are not part of the design.

New misses at the crossings (each met at tt, ss_hot and ff_cold):

- **demux, `demux_order`, 11 bits at `x_ss_cold`** (run `demux/x_ss_cold`). Every wrong bit is in
  the bench's first read, 1 ns after the word register loads (ck250 rising); the reads at ck250
  falling and 1 ns after it are right, and the setup/hold margins of the sampling flops are met
  (250 / 262.5 ps). The outputs settle slowly: a rising `w6` reads 0.80 V, 1.53 V and 1.69 V at
  1, 2 and 3 ns after the load, a falling `w2` 64 mV at 1 ns (log of that run). Cause: the output buffers, `sky130_fd_sc_hd__buf_2`,
  pull up through HVT PMOS (W = 2 x 1 um) into the 150 fF wire estimate to `gwafir_ctrl`; at slow
  MOS, -40 C and 1.71 V that pull-up is at its weakest (slow MOS hot, ss_hot and `x_ss_rclo`,
  passes: HVT devices lose more to the colder threshold than they gain in mobility). Fix: a larger output buffer. Scratch run, `buf_8` on the twelve outputs, `demux` at
  `x_ss_cold`: 0 bits wrong, the early read at 1.69 V, margins unchanged (250 / 262.5 ps).
- **clk_buf, `ck_skew`, 15.9 ps at `x_ss_cold`** (run `clk_buf/x_ss_cold`; 4.65 ps at `x_ss_rclo`).
  ck rises 15.9 ps before ckb falls, and ckb rises 15.9 ps before ck falls: both outputs are high
  1.58% too long, so the rising-edge spacing ck -> ckb, which sets the even/odd sampling instants,
  stays 499.9 / 500.1 ps; the miss is the rise-against-fall balance of the three-inverter chain, set
  by its P/N ratio (output PMOS W=22 centred at the three locked corners). The sign flips with the
  process: ck rises 1.7 ps and 5.5 ps late at `x_ff_hot` and `x_ff_rchi`, so re-centring the ratio
  alone leaves about +-11 ps. Fix: make the crossing less sensitive to the ratio. Scratch run, a weak
  cross-coupled inverter pair on ck/ckb (NMOS W=2, PMOS W=5.5, a quarter of the drivers): 8.56 ps at
  `x_ss_cold`, 4.20 ps at `x_ff_rchi`, 0.19 / 2.02 / 3.02 ps at tt / ss_hot / ff_cold, duty <= 0.85%,
  shortest pulse >= 462 ps; supply current 1.29 -> 1.38 mA at tt.

Misses that stand in `signoff/pending` at the locked corners, and hold here too:

- slicer `slicer_clk_q` 275.5 ps at `x_ss_cold` and 276.0 ps at `x_ss_rclo` (276 at ss_hot): slow MOS
  at 1.71 V sets it; temperature and the passives hardly move it.
- slicer `slicer_kickback` 28.9-45.7 mV at every crossing (28-50 mV at the locked corners).
- cr_diff `cr_tau_hi` 40.38 ps at `x_ff_rchi` (41.1 at ss_hot): the resistor and MIM at their high
  corner set the time constant, whatever the MOS corner (`x_ss_cold`, also high: 36.8 ps, the
  colder resistor). The kit's R x C spread fills the 20-40 ps window.

A figure that the bench cannot give at one crossing:

- rx_in `dr6_rx_in_bw` reads 27.8 GHz at `x_ss_cold` against 3.8-4.5 GHz at the other crossings
  (run `rx_in/x_ss_cold`). The response (a scratch AC run of that deck, 10 points a decade) falls to
  -1.03 dB at 1.1 GHz and -2.69 dB at 4.6 GHz, then rises again (the degeneration MIM's zero) to
  -1.73 dB at 15 GHz and crosses -3 dB only near 28 GHz. The block does not miss its purpose there
  (-1 dB at the 1 GHz Nyquist), but a bandwidth taken at the first -3 dB crossing jumps by x7 as the
  shelf's floor passes -3 dB, so the row reads best exactly where the shelf is deepest short of it.
  A fix belongs to the block: a response that falls monotonically past -3 dB (the zero moved up or the
  shelf removed), or a bench figure that also reads the gain at 1 GHz and the shelf's depth.

Close to a limit:

- summer `summer_bw` 1.473 GHz at `x_ss_cold` (1.45 at ss_hot): met against 1.4, but the slow cold
  crossing is as slow as ss_hot, so DR22's schematic target (>= 1.71 GHz before extraction) applies
  here as well.
- summer `dr1_sum_cm` 35.3 mV at `x_ss_rclo` against 50 (16.9 at ss_hot): slow MOS with low
  resistors moves the CM furthest from vcms.
- rx_in supply 3.00 mA at `x_ff_rchi` (the row binds at tt alone).

Rows bound at one locked corner, shown here for reference: `clkdly_step` is 30.7-34.4 ps at the
crossings (it binds at ff_cold, the fastest corner, where the range is shortest; the range is
923-1044 ps here, >= 800); `dly_code0` (<= 470 ps) and `dly_code15` (>= 530 ps) hold at every
crossing, so the delay line reaches 1 UI at each.
