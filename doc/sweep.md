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

Written by hand from the runs above (2026-12-20, on the tree after the afternoon's merges; the runs
tables name each run's commit; "+changes" at dee30d6 is the sweep and crossed scripts alone, no cell
or deck); kept by `benches/sweep.sh` when
it rewrites the tables. Figures are schematic figures from the runs named.

- The summer and its multipliers hold every row at the six sweep corners: monotonic, linearity
  error <= 0.168%, sum CM within 21.6 mV of vcms (DR1), bandwidth >= 1.958 GHz (`summer/s_fs_hot`).
- The summer's slowest corner is fs hot with high passives, not ss_hot: 1.769 GHz at `h_fs_high`
  against 1.933 GHz at `h_ss_high` (the ss_hot corner under another name), both at 125 C and 1.71 V.
  DR22's schematic target (>= 1.71 GHz before extraction) holds there with 0.06 GHz to spare; the
  row `dr13_summer_bw_sch` is bound at ss_hot alone and does not see it.
- The cursor gain at +15 is lowest with fs MOS: 0.433 at `s_fs_hot` (12% under ss_hot's 0.494) and
  0.417 at `h_fs_low`, the lowest of every run. In the hot matrix the PMOS sets it more than the
  NMOS (fs lowest, sf highest: 0.433 against 0.506 at typical passives), and low resistors take
  4-6% (with gm.Rdeg near 1, RL/(Rdeg + 1/gm) falls with R) while they raise the bandwidth 9-12%.
  No run here has separated the load's PMOS (bleeds, CMFB) from the swap switches. The summing-node
  eye scales with this gain, so the lane's smallest eye may be at fs hot rather than at ss_hot.
- The lane was not run at the sweep corners (this record was made with LANE=0). Each `lane` run
  trains the logic on the model at its corner and then runs the ~85 ns transistor transient, about
  12 CPU-minutes or more a corner; six corners did not fit in the time left after the merges.
  `make sweep` runs them (LANE=1, the default); fs hot is the one to look at first.
- The CR slip (DR9) at tt, each MIM of cr_diff at a tenth of its area: `cr_diff` gives 0.114 of the
  in-band R*C (0.48 against 4.21 ps) and 0.072 of the gain at 1 GHz; `fext` gives a reach of 0.044
  (0.734 on the tree) and 95.6% of the FEXT's rms left (44.8%); the `model` bench, on the same cells,
  moves `xtalk_eye_pct` from 99.13 to 94.77% (the locked row, >= 80%, still met, as DR9 expects:
  FEXT lands on the crossings), the cancelled eye from 181.3 to 173.3 mV (the uncancelled eye is
  171.5 mV), its FEXT reach from 0.87 to 0.058 and the FEXT left from 48% to 92%, and the estimated
  log10 error rate from -323.9 to -273.2 (2 mV rms noise, 8 ps rms jitter, an estimate); training
  takes 184,566 words on both, with both FEXT codes at +15 on both. The slip is caught by
  `dr23_fext_left` (fext: 44.8% met on the tree, 95.6% with the slip) and by no locked row;
  `dr23_tap_reach` (0.73) and `cr_tau_lo` (13.5 ps) are missed at tt on the tree already.
  These slip runs predate the canceller's last merge (cr_diff followed by the new `fext_amp`
  stage, 14:16 UTC); the slip was not rerun on it for lack of time (`make sweep` does).
