# Corner sweep (DR19): the summer's skewed MOS corners, and the CR slip

Written by `benches/sweep.sh` (`make sweep`) from the runs it made; regenerate it, do not edit it.
Each run is `signoff sim benches/corners.toml BENCH --corner CORNER --samples 0` on the schematics (ngspice, the
kit's models at the corner), one sample, no mismatch. Run names are `BENCH/CORNER`, kept in
`build/sweep/` (blocks/, lane/, crslip/).

Corners (from `benches/corners.toml`):

- `s_sf_hot`: process=sf vdd=1.71 temp=125 res=typical cap=typical
- `s_sf_cold`: process=sf vdd=1.89 temp=-40 res=typical cap=typical
- `s_fs_hot`: process=fs vdd=1.71 temp=125 res=typical cap=typical
- `s_fs_cold`: process=fs vdd=1.89 temp=-40 res=typical cap=typical
- `s_ss_cold`: process=ss vdd=1.89 temp=-40 res=high cap=high
- `s_ff_hot`: process=ff vdd=1.71 temp=125 res=low cap=low

## The summer and its multipliers

| bench | row | limit | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot | from |
|---|---|---|---|---|---|---|---|---|---|

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| summer | s_sf_hot | not run (no output in /work/wt-lots/build/sweep/blocks/summer/s_sf_hot) |
| summer | s_sf_cold | not run (no output in /work/wt-lots/build/sweep/blocks/summer/s_sf_cold) |
| summer | s_fs_hot | not run (no output in /work/wt-lots/build/sweep/blocks/summer/s_fs_hot) |
| summer | s_fs_cold | not run (no output in /work/wt-lots/build/sweep/blocks/summer/s_fs_cold) |
| summer | s_ss_cold | not run (no output in /work/wt-lots/build/sweep/blocks/summer/s_ss_cold) |
| summer | s_ff_hot | not run (no output in /work/wt-lots/build/sweep/blocks/summer/s_ff_hot) |
| mult | s_sf_hot | not run (no output in /work/wt-lots/build/sweep/blocks/mult/s_sf_hot) |
| mult | s_sf_cold | not run (no output in /work/wt-lots/build/sweep/blocks/mult/s_sf_cold) |
| mult | s_fs_hot | not run (no output in /work/wt-lots/build/sweep/blocks/mult/s_fs_hot) |
| mult | s_fs_cold | not run (no output in /work/wt-lots/build/sweep/blocks/mult/s_fs_cold) |
| mult | s_ss_cold | not run (no output in /work/wt-lots/build/sweep/blocks/mult/s_ss_cold) |
| mult | s_ff_hot | not run (no output in /work/wt-lots/build/sweep/blocks/mult/s_ff_hot) |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot |
|---|---|---|---|---|---|---|
| summer | not run | not run | not run | not run | not run | not run |
| mult | not run | not run | not run | not run | not run | not run |

## The summer at hot, low supply: MOS corner against passives

125 C and 1.71 V at every corner below; `h_M_R` is MOS corner M with resistors and capacitors R
(typ: typical). Below the tables, the same figures as a matrix.

| bench | row | limit | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high | from |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| summer | h_tt_typ | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_tt_typ) |
| summer | h_tt_low | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_tt_low) |
| summer | h_tt_high | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_tt_high) |
| summer | h_ss_typ | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_ss_typ) |
| summer | h_ss_low | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_ss_low) |
| summer | h_ss_high | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_ss_high) |
| summer | h_ff_typ | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_ff_typ) |
| summer | h_ff_low | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_ff_low) |
| summer | h_ff_high | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_ff_high) |
| summer | h_sf_typ | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_sf_typ) |
| summer | h_sf_low | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_sf_low) |
| summer | h_sf_high | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_sf_high) |
| summer | h_fs_typ | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_fs_typ) |
| summer | h_fs_low | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_fs_low) |
| summer | h_fs_high | not run (no output in /work/wt-lots/build/sweep/hot/summer/h_fs_high) |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| summer | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |

`summer_bw` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | no figure | no figure | no figure |
| ss | no figure | no figure | no figure |
| ff | no figure | no figure | no figure |
| sf | no figure | no figure | no figure |
| fs | no figure | no figure | no figure |

`cursor_gain_15` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | no figure | no figure | no figure |
| ss | no figure | no figure | no figure |
| ff | no figure | no figure | no figure |
| sf | no figure | no figure | no figure |
| fs | no figure | no figure | no figure |

## The lane

| bench | row | limit | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot | from |
|---|---|---|---|---|---|---|---|---|---|
| lane | prbs_tt | at most 0 | 0 bits, met | 0 bits, met | not measured | 0 bits, met | 0 bits, met | 0 bits, met | schematic |
| lane | prbs_tt_bits | at least 127 | 128 bits, met | 128 bits, met | not measured | 128 bits, met | 128 bits, met | 128 bits, met | schematic |
| lane | prbs | at most 0 | 0 bits, met | 0 bits, met | not measured | 0 bits, met | 0 bits, met | 0 bits, met | schematic |
| lane | prbs_bits | at least 127 | 128 bits, met | 128 bits, met | not measured | 128 bits, met | 128 bits, met | 128 bits, met | schematic |
| lane | eye_height | at least 120 | 176.315 mV, met | 238.536 mV, met | not measured | 176.395 mV, met | 208.9 mV, met | 156.816 mV, met | schematic |
| lane | eye_width | at least 0.55 | 0.936 UI, met | 0.972 UI, met | not measured | 0.968 UI, met | 0.96 UI, met | 0.988 UI, met | schematic |
| lane | energy | at most 55 | 38.7202 pJ/bit, met | 49.7384 pJ/bit, met | not measured | 48.2866 pJ/bit, met | 44.3268 pJ/bit, met | 43.2943 pJ/bit, met | schematic |
| lane | model_agreement | at most 20 | 2.01 %, met | 3.29 %, met | not measured | 4.51 %, met | 0.68 %, met | 2.38 %, met | schematic |
| lane | dr2_vref_offset_lo | at least -25 | -7.68 mV, met | -14.2 mV, met | not measured | -21.98 mV, met | -16.01 mV, met | -6.3 mV, met | schematic |
| lane | dr2_vref_offset_hi | at most 25 | -7.68 mV, met | -14.2 mV, met | not measured | -21.98 mV, met | -16.01 mV, met | -6.3 mV, met | schematic |
| lane | dr14_eye_margin | at least 60 | 86.67 mV, met | 113.79 mV, met | not measured | 84.138 mV, met | 99.006 mV, met | 76.306 mV, met | schematic |

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| lane | s_fs_hot | rows not measured: prbs_tt prbs_tt_bits prbs prbs_bits eye_height eye_width energy model_agreement dr2_vref_offset_lo dr2_vref_offset_hi dr14_eye_margin — lane s_fs_hot: the command of bench lane exited with 1: model: the model's responses disagree with the transistor front end at s_fs_hot: front_end_fit_pct = 10.15 > 10 (char/prbs/fit.txt holds both waveforms); see /work/wt-lots/build/sweep/lane/lane/s_fs_hot/spec/lane/s_fs_hot/command.log |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot |
|---|---|---|---|---|---|---|
| lane | exit 0, 1593 s, f411fe1 | exit 0, 2268 s, 2dc0792 | exit 1, 320 s, f411fe1+changes | exit 0, 2170 s, 2dc0792 | exit 0, 1710 s, 5414966 | exit 0, 1359 s, 5414966 |

## The CR slip (DR9): the cr_diff series capacitors ten times too small

A scratch copy of the tree (`build/sweep/crslip/tree`) with each MIM of `cells/cr_diff.spice`
at w/sqrt(10) by l/sqrt(10) (its diff against the tree is below); the benches at `tt`.

```
(no diff: the copy was not made)
```

`cr_diff` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|

`fext` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|

`model` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|

Row lines of the same runs, the tree:


and the copy:

Not made: the CR slip's runs are not under build/sweep/crslip/ (the slip part has not run).

## Findings

Written by hand from the runs above (2026-12-20); kept by `benches/sweep.sh` when it rewrites the
tables. Figures are schematic figures (ngspice, the kit's models) from the runs named, one sample,
no mismatch. Every run here is on the cells of commit 84a1382: the commits in the runs tables are
later commits of the same branch that changed benches/sweep.sh, benches/corners.toml (new corners
only) and the mixed-lot bench files, no cell and no bench deck that these runs use.

- The summer and its multipliers hold every row at the six sweep corners, with the same figures as
  the record before (rerun here: the script writes these tables from the runs under build/sweep/,
  which a fresh tree lacks): monotonic, linearity error <= 0.168%, sum CM within 21.6 mV of vcms
  (DR1), bandwidth >= 1.958 GHz (`summer/s_fs_hot`).
- The summer's slowest corner is fs hot with high passives: 1.769 GHz at `h_fs_high` against
  1.933 GHz at `h_ss_high` (ss_hot under another name), both at 125 C and 1.71 V. DR22's schematic
  target (>= 1.71 GHz before extraction) holds there by 0.06 GHz; the row `dr13_summer_bw_sch` is
  bound at ss_hot alone and does not see it.
- The cursor gain at +15 (1 MHz, input CM 1.42 V) is lowest with fs MOS: 0.433 at `s_fs_hot` and
  0.417 at `h_fs_low`; the PMOS sets it more than the NMOS (fs lowest, sf highest: 0.433 against
  0.506 at typical passives).
- The lane at the sweep corners (`lane` bench: model steps, training on the model, then the
  transistor lane on the trained codes at the model's worst skew; 128 bits compared, 127 in the
  eye): error-free with every lane row met at five corners. Smallest eye 156.8 mV and margin
  76.3 mV at `s_ff_hot` (ff, 1.71 V, 125 C, passives low); then 176.3 mV at `s_sf_hot` and 176.4 mV at
  `s_fs_cold`. The vref offset after training is largest at `s_fs_cold`: -21.98 mV against 25.
- `s_fs_hot` is a failure: the bench stopped in its model steps, whose front-end check found the
  model's responses 10.15% (rms of the signal) from the transistor front end, over its 10% bound;
  no lane row was measured. The front end's signal is small there: the pad-to-summing-node DC gain
  (cursor +15, same pad levels 1006.7 / 1710 mV) is 0.221 against 0.333 at `s_sf_hot`, the cursor's
  pulse peak 134.4 mV against 220.3, and the check's signal 57.1 mV rms against 89.1 with a peak error
  of 16.1 mV against 5.4. rx_in keeps its gain there (`rx_in` bench at `s_fs_hot` / `s_sf_hot`, by
  hand: 0.646 / 0.639, 0.475 / 0.462 V pp out, output CM 1.371 / 1.345 V), so the loss is in the
  cursor multiplier and the summer: small-signal they lose 14% (0.433 / 0.506), while the DC levels
  over rx_in's output at full swing (its bench gain times the pad swing) give 0.343 / 0.521 (-34%).
  About a fifth of the gain is lost at fs hot at large signal, beyond the summer bench's
  small-signal figure; no operating point of the multiplier has been run there to say where (input
  pair, PMOS swap switches or the summer's PMOS load).
- The same corner outside the bench, as a diagnosis (not a sweep run): the logic trained by hand on
  that run's params.txt (`build/model/gwafir_model train`, the characterisation that failed the
  check), then the `lane` bench at `s_fs_hot` on those codes (GWAFIR_LANE_CODES, patience 2): 0
  errors in 128 bits, eye 117.5 mV (row 120: missed) and 0.98 UI, margin 52.9 mV (DR14, 60:
  missed), vref offset -25.79 mV (DR2, 25: missed), 36.5 pJ/bit; codes c 13, p -1, fl fr 4, ld 10,
  cd 17, t 5, vr 5. The model on the same codes gave 108.4 mV and a 49.3 mV margin (7.7% under the
  transistor eye; log10 error rate -72.6, 2 mV rms noise and 8 ps rms jitter, an estimate). fs hot
  is the lane's smallest eye, as the summer's matrix suggested, and it misses two lane rows.
- The vref miss at `s_fs_hot` comes from the offset loop centring the summing node, not the pad:
  at vr = 8 vref sits 1.0 mV under the pad's mid-level (DC table) but the summing node is at -5.6 mV
  ((y0 + y1)/2, cursor +15, characterisation); through the low pad-to-sum gain of 0.221 that takes
  about 25 mV of vref, and the loop trained vr = 5 (33 mV down by the DC table). The same
  mechanism is in the -21.98 mV at `s_fs_cold`. DR2's row measures vref at the pad while the loop
  nulls the offset where the slicers see it; at a low-gain corner the two part.
- Run time: the first `s_fs_cold` run was killed at the bench's 30 minutes of wall time (1802 s on
  the shared machine at a load of ~10); the sweep's lane runs now take patience 2. The lane runs
  took 1359 to 2268 s of wall time; `s_sf_hot` took 18.8 CPU-minutes (the bench's budget is 12).
