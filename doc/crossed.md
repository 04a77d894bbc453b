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
| vref_gen | vref_settle | at most 1000 | 652.763 ns, met | 354.611 ns, met | 385.995 ns, met | 537.808 ns, met | schematic |
| vref_gen | dr15_vref_trim_step | at most 12 | 10.68 mV, met | 10.68 mV, met | 10.68 mV, met | 11.8 mV, met | schematic |
| vref_gen | dr15_vref_trim_lo | at most -75 | -85.42 mV, met | -85.41 mV, met | -85.41 mV, met | -94.4 mV, met | schematic |
| vref_gen | dr15_vref_trim_hi | at least 65 | 74.74 mV, met | 74.73 mV, met | 74.73 mV, met | 82.6 mV, met | schematic |
| vref_gen | dr15_vref_trim_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | schematic |
| rx_in | dr6_rx_in_bw | at least 2.5 | 18.2338 GHz, met | 4.04639 GHz, met | 4.28649 GHz, met | 4.83872 GHz, met | schematic |
| rx_in | rx_in_current | at most 3 | 2.42786 mA, met (row bound at tt only) | 2.6742 mA, met (row bound at tt only) | 2.56229 mA, met (row bound at tt only) | 3.00441 mA, over the bound (row bound at tt only) | schematic |
| cr_diff | cr_tau_lo | at least 20 | 27.6676 ps, met | 18.144 ps, **missed** | 17.6026 ps, **missed** | 28.9219 ps, met | schematic |
| cr_diff | cr_tau_hi | at most 40 | 27.6676 ps, met | 18.144 ps, met | 17.6026 ps, met | 28.9219 ps, met | schematic |
| dly_line | dly_code0 | at most 470 | 406.077 ps, met (row bound at ss_hot only) | 340.95 ps, met (row bound at ss_hot only) | 339.753 ps, met (row bound at ss_hot only) | 399.297 ps, met (row bound at ss_hot only) | schematic |
| dly_line | dly_code15 | at least 530 | 729.43 ps, met (row bound at ff_cold only) | 599.81 ps, met (row bound at ff_cold only) | 601.66 ps, met (row bound at ff_cold only) | 723.355 ps, met (row bound at ff_cold only) | schematic |
| dly_line | dly_current | at most 4 | 2.31599 mA, met | 2.70093 mA, met | 2.52737 mA, met | 2.94625 mA, met | schematic |
| slicer | slicer_clk_q | at most 250 | 246.8148 ps, met | 174.5419 ps, met | 239.9864 ps, met | 138.2189 ps, met | schematic |
| slicer | slicer_kickback | at most 10 | 0.411134 mV, met | 0.584212 mV, met | 0.4670397 mV, met | 0.604761 mV, met | schematic |
| slicer | slicer_function | at least 1 | 1 checks, met | 1 checks, met | 1 checks, met | 1 checks, met | schematic |
| slicer | dr20_es_swap | at least 1 | 1 checks, met | 1 checks, met | 1 checks, met | 1 checks, met | schematic |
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
| summer | summer_bw | at least 1.4 | 1.99157 GHz, met | 2.506 GHz, met | 2.29941 GHz, met | 2.13502 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 13.5372 mV, met | 21.6164 mV, met | 35.3267 mV, met | 5.51902 mV, met | schematic |
| summer | dr13_summer_bw_sch | at least 1.71 | 1.99157 GHz, met (row bound at ss_hot only) | 2.506 GHz, met (row bound at ss_hot only) | 2.29941 GHz, met (row bound at ss_hot only) | 2.13502 GHz, met (row bound at ss_hot only) | schematic |
| mult | mult_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | schematic |
| mult | mult_linearity | at most 5 | 0.087 %, met | 0.144 %, met | 0.088 %, met | 0.15 %, met | schematic |
| fext_amp | fext_amp_ma | no row | 2.3238, no row | 2.5968, no row | 2.4814, no row | 2.8804, no row | schematic |
| fext_amp | fext_amp_out_cm_v | no row | 1.3469, no row | 1.3769, no row | 1.3958, no row | 1.4338, no row | schematic |
| fext_amp | fext_amp_in_cm_v | no row | 1.3039, no row | 1.3429, no row | 1.3577, no row | 1.3886, no row | schematic |
| fext_amp | fext_amp_gain | no row | 3.4165, no row | 2.0498, no row | 2.2302, no row | 3.2014, no row | schematic |
| fext_amp | fext_amp_gain_1g | no row | 4.4381, no row | 2.233, no row | 2.4229, no row | 4.1748, no row | schematic |
| fext_amp | fext_amp_bw | no row | 1.6248e+10, no row | 1.5043e+10, no row | 1.3257e+10, no row | 2.0208e+10, no row | schematic |
| fext_amp | fext_amp_bw_ghz | no row | 16.248, no row | 15.043, no row | 13.257, no row | 20.208, no row | schematic |
| fext_amp | fext_amp_peaking_db | no row | 5.5809, no row | 2.749, no row | 2.5335, no row | 5.9411, no row | schematic |
| fext_amp | fext_amp_cin_ff | no row | 32.314, no row | 30.076, no row | 30.139, no row | 31.848, no row | schematic |
| fext | dr23_tap_reach | at least 2 | 5.656 x, met | 1.535 x, **missed** | 1.687 x, **missed** | 6.96 x, met | schematic |
| fext | dr23_fext_left | at most 50 | 69.01 %, **missed** | 53.36 %, **missed** | 52.24 %, **missed** | 69.7 %, **missed** | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | x_ss_cold | x_ff_hot | x_ss_rclo | x_ff_rchi |
|---|---|---|---|---|
| sst_drv | exit 0, 19 s, 1715f0c | exit 0, 19 s, 1715f0c | exit 0, 16 s, 1715f0c | exit 0, 12 s, 1715f0c |
| rx_term | exit 0, 2 s, 1715f0c | exit 0, 1 s, 1715f0c | exit 0, 2 s, 1715f0c | exit 0, 1 s, 1715f0c |
| vref_gen | exit 0, 7 s, dee30d6+changes | exit 0, 9 s, dee30d6+changes | exit 0, 7 s, dee30d6+changes | exit 0, 11 s, dee30d6+changes |
| rx_in | exit 0, 53 s, d581399+changes | exit 0, 48 s, d581399+changes | exit 0, 62 s, d581399+changes | exit 1, 52 s, d581399+changes |
| cr_diff | exit 0, 1 s, d581399+changes | exit 1, 2 s, d581399+changes | exit 1, 1 s, d581399+changes | exit 0, 2 s, d581399+changes |
| dly_line | exit 0, 25 s, 1715f0c | exit 0, 21 s, 1715f0c | exit 0, 23 s, 1715f0c | exit 0, 19 s, 1715f0c |
| slicer | exit 0, 258 s, dee30d6+changes | exit 0, 273 s, dee30d6+changes | exit 0, 240 s, dee30d6+changes | exit 0, 217 s, dee30d6+changes |
| ladder | exit 0, 11 s, f43859b (integration trial; its devices as here) | exit 0, 14 s, f43859b (integration trial; its devices as here) | exit 0, 10 s, f43859b (integration trial; its devices as here) | exit 0, 12 s, f43859b (integration trial; its devices as here) |
| clk_rx | exit 0, 37 s, 628f770 | exit 0, 36 s, 628f770 | exit 0, 40 s, 628f770 | exit 0, 53 s, 628f770 |
| clk_dly | exit 1, 307 s, f43859b (integration trial; its devices as here) | exit 1, 217 s, f43859b (integration trial; its devices as here) | exit 1, 255 s, f43859b (integration trial; its devices as here) | exit 1, 226 s, f43859b (integration trial; its devices as here) |
| clk_buf | exit 1, 25 s, 8fe875d | exit 0, 22 s, 8fe875d | exit 0, 24 s, 8fe875d | exit 0, 25 s, 8fe875d |
| demux | exit 1, 367 s, 8fe875d | exit 0, 529 s, 8fe875d | exit 0, 343 s, dee30d6+changes | exit 0, 609 s, 1715f0c |
| bias_gen | exit 0, 2 s, 1715f0c | exit 0, 1 s, 1715f0c | exit 0, 1 s, 1715f0c | exit 0, 2 s, 1715f0c |
| summer | exit 0, 4 s, dee30d6+changes | exit 0, 4 s, dee30d6+changes | exit 0, 4 s, dee30d6+changes | exit 0, 6 s, dee30d6+changes |
| mult | exit 0, 79 s, dee30d6+changes | exit 0, 33 s, dee30d6+changes | exit 0, 41 s, dee30d6+changes | exit 0, 319 s, dee30d6+changes |
| fext_amp | exit 0, 2 s, d581399+changes | exit 0, 1 s, d581399+changes | exit 0, 2 s, d581399+changes | exit 0, 1 s, d581399+changes |
| fext | exit 1, 77 s, d581399+changes | exit 1, 76 s, d581399+changes | exit 1, 68 s, d581399+changes | exit 1, 78 s, d581399+changes |

## Findings

Written by hand from the runs above (2026-12-20); kept by `benches/crossed.sh` when it rewrites the
tables. Figures are schematic figures from the runs named. Scratch runs were made on copies of the
tree under `build/scratch/` and are not part of the design.

Which tree each run is from (the runs table names the commit). The benches of cells that changed in
the afternoon's merges (slicer, summer, mult, vref_gen) were run on the merged tree (dee30d6;
"+changes" there is `benches/sweep.sh` alone, no cell or deck), clk_rx on 628f770; fext, fext_amp,
rx_in and cr_diff after the last merge of the canceller (the runs table's commit). Ladder and clk_dly
were run on the integration trial f43859b, whose cells in those benches are this
tree's device for device (compared line by line without comments). sst_drv, rx_term, bias_gen,
dly_line, clk_buf and demux were run on 1715f0c; their cells and decks have the same devices here.
clk_rx gives the same figures to the printed digit on 1715f0c (clk_dly then a generator's output)
and on 628f770 (clk_dly hand-written, DR17).

New misses at the crossings (each met at tt, ss_hot and ff_cold):

- **demux, `demux_order`, 11 bits at `x_ss_cold`** (run `demux/x_ss_cold`). Every wrong bit is in
  the bench's first read, 1 ns after the word register loads (ck250 rising); the reads at ck250
  falling and 1 ns after it are right, and the setup/hold margins of the sampling flops are met
  (250 / 262.5 ps). The outputs settle slowly: a rising `w6` reads 0.80 V, 1.53 V and 1.69 V at
  1, 2 and 3 ns after the load, a falling `w2` 64 mV at 1 ns (log of that run). Cause: the output
  buffers, `sky130_fd_sc_hd__buf_2`, pull up through HVT PMOS (2 x W=1 um) into the 150 fF wire
  estimate to `gwafir_ctrl`; at slow MOS, -40 C and 1.71 V that pull-up is at its weakest (slow MOS
  hot, ss_hot and `x_ss_rclo`, passes). Fix: a larger output buffer. Scratch run, `buf_8` on the
  twelve outputs, `demux` at `x_ss_cold`: 0 bits wrong, the early read at 1.69 V, margins unchanged
  (250 / 262.5 ps). The lane itself samples the words on ck250 falling, where they are right.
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

Misses of the FEXT canceller's work (DR23), rerun after its last merge (commit in the runs table;
cr_diff with the new `fext_amp` gain stage):

- fext `dr23_tap_reach` 1.54 / 1.69 at `x_ff_hot` / `x_ss_rclo` (>= 2; 5.66 / 6.96 at `x_ss_cold` /
  `x_ff_rchi`) and `dr23_fext_left` 52-70% (<= 50) at every crossing. The reach follows the passives:
  least with low resistors and capacitors (as at ff_cold), four times more with high ones, so a
  fixed R x C cannot hold both ends; the FEXT left is worst at the cold crossings (69-70%).
- cr_diff `cr_tau_lo` 18.1 / 17.6 ps at `x_ff_hot` / `x_ss_rclo` (>= 20); 27.7 / 28.9 ps with high
  passives.
- fext_amp has no row; its figures at each crossing are in the table.

Fixed by the merged cells (they missed at the crossings before the merge, runs at 1715f0c):
slicer `slicer_kickback` (28.9-45.7 mV before; 0.41-0.60 mV now, the preamplifier) and
`slicer_clk_q` at the slow crossings (275.5 / 276.0 ps before; 246.8 ps at `x_ss_cold` and
240.0 ps at `x_ss_rclo` now, the slow cold crossing the slicer's slowest, 3.2 ps inside the limit;
an intermediate slicer of the integration trial read 251.7 ps there). The summer's bandwidth now
reads 1.99 GHz at `x_ss_cold` (1.47 before, with the old slicers' load).

A figure that the bench cannot give at one crossing:

- rx_in `dr6_rx_in_bw` reads 18.2 GHz at `x_ss_cold` against 4.0-4.8 GHz at the other crossings
  (27.8 GHz at 1715f0c). The response (a scratch AC run of that deck at 1715f0c, 10 points a
  decade) falls to -1.03 dB at 1.1 GHz and -2.69 dB at 4.6 GHz, then rises again (the degeneration
  MIM's zero) to -1.73 dB at 15 GHz and crosses -3 dB only near 28 GHz. The block does not miss its
  purpose there (-1 dB at the 1 GHz Nyquist), but a bandwidth taken at the first -3 dB crossing
  jumps x5-7 as the shelf's floor passes -3 dB. A fix belongs to the block: a response that falls
  monotonically past -3 dB (the zero moved up or the shelf removed), or a bench figure that also
  reads the gain at 1 GHz and the shelf's depth.

Close to a limit:

- summer `dr1_sum_cm` 35.3 mV at `x_ss_rclo` against 50 (16.9 at ss_hot): slow MOS with low
  resistors moves the CM furthest from vcms.
- rx_in supply 3.00 mA at `x_ff_rchi` (the row binds at tt alone).

Rows bound at one locked corner, shown here for reference: `clkdly_step` is 30.7-34.4 ps at the
crossings (it binds at ff_cold, the fastest corner, where the range is shortest; the range is
923-1044 ps here, >= 800); `dly_code0` (<= 470 ps) and `dly_code15` (>= 530 ps) hold at every
crossing, so the delay line reaches 1 UI at each; `dr13_summer_bw_sch` (>= 1.71 GHz, bound at ss_hot)
reads 1.99-2.51 GHz.

Not run at the crossings: `slicer_os` (a mismatch bench: its rows need samples, and these are
one-sample runs), `lane`, `model`, `logic`, `reset` (not block benches).

## After the mends (demux, clk_buf, rx_in)

The three blocks that missed above were mended and their benches rerun, one sample each on the
schematics: `signoff sim signoff/gwafir.toml BENCH --corner C` at the locked corners and
`signoff sim benches/corners.toml BENCH --corner C` at the crossings. These runs were made by hand,
not by `crossed.sh` (it writes the tables above from runs it makes itself), on the cells as committed
with the FEXT trim (demux and clk_buf: the cells of this section; rx_in: the degeneration MIM at
w=l=6 at the locked corners, and a scratch copy with the same MIM at the crossings).

| figure | tt | ss_hot | ff_cold | x_ss_cold | x_ff_hot | x_ss_rclo | x_ff_rchi |
|---|---|---|---|---|---|---|---|
| demux bits out of order, buf_2 outputs (before) | 0 | 0 | 0 | **11** | 0 | 0 | 0 |
| demux bits out of order, buf_8 outputs | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| demux setup / hold margin, buf_8 (ps) | 250 / 350 | 250 / 350 | 250 / 437.5 | 250 / 262.5 | 250 / 350 | 250 / 350 | 250 / 437.5 |
| demux supply (mA) | 0.88 | 0.83 | 0.94 | 0.80 | 0.90 | 0.83 | 0.94 |
| ck/ckb skew, old cell, stand-in slicer loads (ps) | 0.46 | 0.32 | 3.68 | **15.9** | 1.73 | 4.65 | 5.53 |
| ck/ckb skew, mended cell, the real slicers (ps) | 0.62 | 2.21 | 4.62 | 1.30 | 3.09 | 4.46 | 5.57 |
| rx_in bandwidth, first -3 dB crossing (GHz) | 4.15 | 3.92 | 4.59 | 18.2 | 4.05 | 4.29 | 4.84 |
| rx_in bandwidth, present measure, MIM w=l=4.5 (GHz) | 2.61 | **2.10** | 3.27 | **2.24** | 3.01 | 2.99 | **2.27** |
| rx_in bandwidth, present measure, MIM w=l=6 (GHz) | 3.35 | 2.83 | 4.00 | 3.09 | 3.60 | 3.58 | 3.13 |

- demux: the twelve output buffers are buf_8 (15.0 against 5.0 um^2 each; 7.0 against 1.7 fF on the
  register flop's output; ~2.5 uA more a buffer at PRBS activity, tt). The runs at tt and x_ss_cold
  had a 3 fF capacitor beside clk_buf's dummy that the committed cell no longer has.
- clk_buf: its bench now loads ck/ckb with the three real slicers and the lane's 20 fF of wire (the
  old stand-ins were about a third of a slicer's clock input, and hid 9.25 ps of skew at tt in the old
  cell); the cell has a full-size dummy, a balanced first inverter, output PMOS W=25 and a weak
  cross-coupled pair on ck/ckb. Duty error at most 0.51% and shortest pulse at least 468.9 ps at
  every corner above; current 1.74 mA at tt (1.51 before).
- rx_in: the bandwidth is now the lower of the first -3 dB crossing and the one-pole bandwidth that
  loses as much at 1 GHz (a response on a shelf just above -3 dB no longer reads 18 GHz). Under it
  the block missed 2.5 GHz at ss_hot (2.10 GHz) and two crossings; the degeneration MIM at w=l=6
  puts its zero near the output pole (peaking at most 0.36 dB, gain 0.62-0.67 and current unchanged).
  The locked corners' figures of that row are from this commit's rx_in runs.
