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
| summer | summer_bw | at least 1.4 | 2.23536 GHz, met | 2.17112 GHz, met | 1.95798 GHz, met | 2.18313 GHz, met | 1.97696 GHz, met | 2.506 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 18.0153 mV, met | 11.1124 mV, met | 18.3683 mV, met | 5.77786 mV, met | 9.55421 mV, met | 21.6164 mV, met | schematic |
| summer | dr13_summer_bw_sch | at least 1.71 | 2.23536 GHz, met (row bound at ss_hot only) | 2.17112 GHz, met (row bound at ss_hot only) | 1.95798 GHz, met (row bound at ss_hot only) | 2.18313 GHz, met (row bound at ss_hot only) | 1.97696 GHz, met (row bound at ss_hot only) | 2.506 GHz, met (row bound at ss_hot only) | schematic |
| summer | cursor_gain_15 | no row | 0.50585, no row | 0.61085, no row | 0.43311, no row | 0.55667, no row | 0.60679, no row | 0.47199, no row | schematic |
| summer | sum_cm_all15_v | no row | 1.2709, no row | 1.4104, no row | 1.283, no row | 1.418, no row | 1.4181, no row | 1.2751, no row | schematic |
| summer | sum_cm_all0_v | no row | 1.3005, no row | 1.4286, no row | 1.3009, no row | 1.4233, no row | 1.4271, no row | 1.3041, no row | schematic |
| summer | summer_supply_all15_ma | no row | 8.6238, no row | 9.176, no row | 8.0009, no row | 8.3707, no row | 7.3895, no row | 10.006, no row | schematic |
| mult | mult_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | schematic |
| mult | mult_linearity | at most 5 | 0.142 %, met | 0.107 %, met | 0.168 %, met | 0.124 %, met | 0.077 %, met | 0.144 %, met | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot |
|---|---|---|---|---|---|---|
| summer | exit 0, 3 s, 628f770 | exit 0, 5 s, 628f770 | exit 0, 3 s, 628f770 | exit 0, 4 s, 628f770 | exit 0, 3 s, 628f770 | exit 0, 4 s, 628f770 |
| mult | exit 0, 39 s, dee30d6+changes | exit 0, 210 s, dee30d6+changes | exit 0, 21 s, 628f770 | exit 0, 89 s, 628f770 | exit 0, 50 s, 628f770 | exit 0, 20 s, 628f770 |

## The summer at hot, low supply: MOS corner against passives

125 C and 1.71 V at every corner below; `h_M_R` is MOS corner M with resistors and capacitors R
(typ: typical). Below the tables, the same figures as a matrix.

| bench | row | limit | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high | from |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| summer | summer_bw | at least 1.4 | 2.18081 GHz, met | 2.40185 GHz, met | 1.99947 GHz, met | 2.09907 GHz, met | 2.29941 GHz, met | 1.93326 GHz, met | 2.26239 GHz, met | 2.506 GHz, met | 2.06463 GHz, met | 2.23536 GHz, met | 2.44796 GHz, met | 2.05867 GHz, met | 1.95798 GHz, met | 2.18951 GHz, met | 1.76927 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 18.0895 mV, met | 28.5459 mV, met | 11.8799 mV, met | 23.7789 mV, met | 35.3267 mV, met | 16.92 mV, met | 11.9215 mV, met | 21.6164 mV, met | 10.8978 mV, met | 18.0153 mV, met | 26.4419 mV, met | 14.9715 mV, met | 18.3683 mV, met | 31.4098 mV, met | 10.0792 mV, met | schematic |
| summer | dr13_summer_bw_sch | at least 1.71 | 2.18081 GHz, met (row bound at ss_hot only) | 2.40185 GHz, met (row bound at ss_hot only) | 1.99947 GHz, met (row bound at ss_hot only) | 2.09907 GHz, met (row bound at ss_hot only) | 2.29941 GHz, met (row bound at ss_hot only) | 1.93326 GHz, met (row bound at ss_hot only) | 2.26239 GHz, met (row bound at ss_hot only) | 2.506 GHz, met (row bound at ss_hot only) | 2.06463 GHz, met (row bound at ss_hot only) | 2.23536 GHz, met (row bound at ss_hot only) | 2.44796 GHz, met (row bound at ss_hot only) | 2.05867 GHz, met (row bound at ss_hot only) | 1.95798 GHz, met (row bound at ss_hot only) | 2.18951 GHz, met (row bound at ss_hot only) | 1.76927 GHz, met (row bound at ss_hot only) | schematic |
| summer | cursor_gain_15 | no row | 0.48835, no row | 0.46317, no row | 0.50881, no row | 0.4716, no row | 0.44427, no row | 0.49424, no row | 0.49384, no row | 0.47199, no row | 0.51101, no row | 0.50585, no row | 0.479, no row | 0.52798, no row | 0.43311, no row | 0.41725, no row | 0.44358, no row | schematic |
| summer | sum_cm_all15_v | no row | 1.2781, no row | 1.2803, no row | 1.2765, no row | 1.2822, no row | 1.2847, no row | 1.2805, no row | 1.2731, no row | 1.2751, no row | 1.2716, no row | 1.2709, no row | 1.2741, no row | 1.2675, no row | 1.283, no row | 1.2883, no row | 1.2796, no row | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| summer | exit 0, 4 s, dee30d6+changes | exit 0, 4 s, dee30d6+changes | exit 0, 4 s, dee30d6+changes | exit 0, 4 s, dee30d6+changes | exit 0, 3 s, dee30d6+changes | exit 0, 3 s, dee30d6+changes | exit 0, 4 s, dee30d6+changes | exit 0, 4 s, dee30d6+changes | exit 0, 4 s, 628f770 | exit 0, 4 s, 628f770 | exit 0, 3 s, 628f770 | exit 0, 4 s, 628f770 | exit 0, 4 s, 628f770 | exit 0, 5 s, 628f770 | exit 0, 4 s, 628f770 |

`summer_bw` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | 2.18081 | 2.40185 | 1.99947 |
| ss | 2.09907 | 2.29941 | 1.93326 |
| ff | 2.26239 | 2.506 | 2.06463 |
| sf | 2.23536 | 2.44796 | 2.05867 |
| fs | 1.95798 | 2.18951 | 1.76927 |

`cursor_gain_15` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | 0.488345 | 0.463173 | 0.508815 |
| ss | 0.471603 | 0.444266 | 0.49424 |
| ff | 0.493839 | 0.471993 | 0.511014 |
| sf | 0.505852 | 0.478995 | 0.527981 |
| fs | 0.433106 | 0.417251 | 0.44358 |

## The lane

Not made (this record was made with LANE=0; the findings say why): the `lane` bench at
s_sf_hot, s_sf_cold, s_fs_hot, s_fs_cold, s_ss_cold, s_ff_hot.

## The CR slip (DR9): the cr_diff series capacitors ten times too small

A scratch copy of the tree (`build/sweep/crslip/tree`) with each MIM of `cells/cr_diff.spice`
at w/sqrt(10) by l/sqrt(10) (its diff against the tree is below); the benches at `tt`.

```
47,48c47,48
< XC0p inp ap sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
< XC0n inn an sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
---
> XC0p inp ap sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
> XC0n inn an sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
57,58c57,58
< XC1p ap outp sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
< XC1n an outn sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
---
> XC1p ap outp sky130_fd_pr__cap_mim_m3_1 w=1.625 l=1.625
> XC1n an outn sky130_fd_pr__cap_mim_m3_1 w=1.625 l=1.625
```

`cr_diff` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| cr_cin_ff | 42.5706 | 5.14612 | 0.121 |
| cr_gain | 0.0412558 | 0.00295163 | 0.0715 |
| cr_hf_gain | 0.587771 | 0.11566 | 0.197 |
| cr_out_cm_v | 1.37148 | 1.37148 | 1 |
| cr_phase_1g_deg | 106.82 | 85.9387 | 0.805 |
| cr_phase_2g_deg | 93.7901 | 83.7499 | 0.893 |
| cr_rc_2g_ps | 8.18286 | 0.447263 | 0.0547 |
| cr_rc_ps | 4.2098 | 0.480595 | 0.114 |
| cr_tau_ps | 13.4803 | 3.79619 | 0.282 |
| f45 | 1.180647e+10 | 4.192486e+10 | 3.55 |

`fext` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| best_code | 15 | 15 | 1 |
| fext_left_at_lag_pct | 25.74 | 94.88 | 3.69 |
| fext_left_pct | 44.82 | 95.6 | 2.13 |
| fext_peak_mv | 11.25 | 12.99 | 1.15 |
| fext_rms_mv | 2.581 | 2.848 | 1.1 |
| tap_lag_ps | 36.77 | 48.37 | 1.32 |
| tap_reach | 0.7342 | 0.04352 | 0.0593 |

`model` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| c_pulse_peak_mv | 245.2 | 245.2 | 1 |
| cancelled_eye_mv | 181.28 | 173.30 | 0.956 |
| cancelled_eye_width_ui | 0.990 | 0.990 | 1 |
| char_cpu_s | 135.93 | 180.82 | 1.33 |
| char_cpu_s_aperture | 9.23 | 11.11 | 1.2 |
| char_cpu_s_clk_0 | 10.78 | 13.98 | 1.3 |
| char_cpu_s_clk_16 | 9.53 | 15.06 | 1.58 |
| char_cpu_s_clk_31 | 13.68 | 13.10 | 0.958 |
| char_cpu_s_dc | 10.14 | 11.56 | 1.14 |
| char_cpu_s_dly | 9.16 | 16.18 | 1.77 |
| char_cpu_s_gains | 5.80 | 8.45 | 1.46 |
| char_cpu_s_ladder | 2.12 | 2.53 | 1.19 |
| char_cpu_s_prbs | 23.65 | 27.20 | 1.15 |
| char_cpu_s_steps_a | 20.37 | 29.57 | 1.45 |
| char_cpu_s_steps_b | 7.95 | 12.50 | 1.57 |
| char_cpu_s_steps_c | 11.25 | 17.45 | 1.55 |
| char_cpu_s_vref | 2.27 | 2.13 | 0.938 |
| ckb_ps | 490.70 | 490.70 | 1 |
| clk_ps_cd0 | 1546.42 | 1546.42 | 1 |
| clk_ps_cd31 | 2548.50 | 2548.50 | 1 |
| dly_ps_ld0 | 361.5620 | 361.5620 | 1 |
| dly_ps_ld15 | 653.7900 | 653.7900 | 1 |
| fext_best_rms_code_l | 10 | 15 | 1.5 |
| fext_best_rms_code_r | 10 | 15 | 1.5 |
| fext_best_sampled_code_l | 15 | 15 | 1 |
| fext_best_sampled_code_r | 15 | 15 | 1 |
| fext_lag_ps_l | 35.0 | 40.0 | 1.14 |
| fext_lag_ps_r | 35.0 | 40.0 | 1.14 |
| fext_left_pct_l | 48.4 | 91.9 | 1.9 |
| fext_left_pct_r | 48.7 | 91.9 | 1.89 |
| fext_reach_l | 0.873 | 0.058 | 0.0664 |
| fext_reach_r | 0.876 | 0.058 | 0.0662 |
| fext_rms_mv_l | 2.266 | 2.266 | 1 |
| fext_rms_mv_r | 2.264 | 2.263 | 1 |
| fl_pulse_peak_mv | -8.208 | 0.5477 | -0.0667 |
| fr_pulse_peak_mv | -8.278 | 0.5469 | -0.0661 |
| front_end_bias_mv | 0.3991 | 0.3995 | 1 |
| front_end_fit_pct | 3.957 | 3.978 | 1.01 |
| front_end_peak_err_mv | 11.79 | 11.59 | 0.983 |
| front_end_signal_mv | 100.8 | 100.6 | 0.998 |
| ladder_mv_t0 | 0.0000 | 0.0000 | - |
| ladder_mv_t31 | 357.2440 | 357.2440 | 1 |
| ld_ref | 7 | 7 | 1 |
| log10_ber | -323.85 | -273.23 | 0.844 |
| model_bits | 127 | 127 | 1 |
| model_margin_mv | 88.30 | 79.50 | 0.9 |
| p_pulse_peak_mv | 194.5 | 194.5 | 1 |
| quiet_eye_mv | 182.86 | 182.86 | 1 |
| quiet_eye_width_ui | 0.990 | 0.990 | 1 |
| slicer_aperture_ps | -41.3257 | -41.3257 | 1 |
| train_check_bits | 32768 | 32768 | 1 |
| train_check_errors | 0 | 0 | - |
| train_done | 1 | 1 | 1 |
| train_words | 184566 | 184566 | 1 |
| tx_delay_n_ps | 11.56 | 11.56 | 1 |
| tx_delay_v_ps | 194.38 | 194.38 | 1 |
| uncancelled_eye_mv | 171.49 | 171.49 | 1 |
| uncancelled_eye_width_ui | 0.990 | 0.990 | 1 |
| uncancelled_xtalk_eye_pct | 93.78 | 93.78 | 1 |
| victim_c | 12 | 12 | 1 |
| victim_cd | 6 | 6 | 1 |
| victim_fl | 15 | 15 | 1 |
| victim_fr | 15 | 15 | 1 |
| victim_ld | 1 | 1 | 1 |
| victim_p | -1 | -1 | 1 |
| victim_t | 8 | 8 | 1 |
| victim_vr | 7 | 7 | 1 |
| vref_mv_vr8 | 1428.75 | 1428.75 | 1 |
| words_run_skew0 | 176359 | 176359 | 1 |
| words_run_worst | 184566 | 184566 | 1 |
| worst_skew_ui | 0.6250 | 0.6250 | 1 |
| xl_pulse_peak_mv | -9.406 | -9.406 | 1 |
| xr_pulse_peak_mv | -9.455 | -9.455 | 1 |
| xtalk_eye_pct | 99.13 | 94.77 | 0.956 |
| y0_c_mv | -135.013 | -135.013 | 1 |
| y1_c_mv | 125.886 | 125.886 | 1 |

Row lines of the same runs, the tree:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 13.4803 ps, **missed** | schematic |
| cr_diff | cr_tau_hi | at most 40 | 13.4803 ps, met | schematic |
| fext | dr23_tap_reach | at least 2 | 0.7342 x, **missed** | schematic |
| fext | dr23_fext_left | at most 50 | 44.82 %, met | schematic |
| model | xtalk_eye | at least 80 | 99.13 %, met | schematic |
| model | training | at most 262144 | 184566 words, met | schematic |
| model | ber_estimate | at most -12 | -323.85 log10, met | schematic |
| model | long_trace |  | not measured | - |
| model | model_front_end_fit | at most 10 | 3.957 %, met | schematic |

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| model | tt | rows not measured: long_trace — model tt: c_pulse_peak_mv=245.2, p_pulse_peak_mv=194.5, xl_pulse_peak_mv=-9.406, xr_pulse_peak_mv=-9.455, fl_pulse_peak_mv=-8.208, fr_pulse_peak_mv=-8.278, ld_ref=7, dly_ps_ld0=361.56, dly_ps_ld15=653.79, clk_ps_cd0=1546.4, clk_ps_cd31=2548.5, ckb_ps=490.7, ladder_mv_t0=0, ladder_mv_t31=357.24, slic |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | tt |
|---|---|
| cr_diff | exit 1, 1 s, 628f770 |
| fext | exit 1, 58 s, 628f770 |
| model | exit 0, 89 s, 628f770 |

and the copy:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 3.79619 ps, **missed** | schematic |
| cr_diff | cr_tau_hi | at most 40 | 3.79619 ps, met | schematic |
| fext | dr23_tap_reach | at least 2 | 0.04352 x, **missed** | schematic |
| fext | dr23_fext_left | at most 50 | 95.6 %, **missed** | schematic |
| model | xtalk_eye | at least 80 | 94.77 %, met | schematic |
| model | training | at most 262144 | 184566 words, met | schematic |
| model | ber_estimate | at most -12 | -273.23 log10, met | schematic |
| model | long_trace |  | not measured | - |
| model | model_front_end_fit | at most 10 | 3.978 %, met | schematic |

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| model | tt | rows not measured: long_trace — model tt: c_pulse_peak_mv=245.2, p_pulse_peak_mv=194.5, xl_pulse_peak_mv=-9.406, xr_pulse_peak_mv=-9.455, fl_pulse_peak_mv=0.5477, fr_pulse_peak_mv=0.5469, ld_ref=7, dly_ps_ld0=361.56, dly_ps_ld15=653.79, clk_ps_cd0=1546.4, clk_ps_cd31=2548.5, ckb_ps=490.7, ladder_mv_t0=0, ladder_mv_t31=357.24, slic |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | tt |
|---|---|
| cr_diff | exit 1, 1 s, no git (a copy) |
| fext | exit 1, 67 s, no git (a copy) |
| model | exit 0, 117 s, no git (a copy) |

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
