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
| summer | exit 0, 4 s, 83efb7e | exit 0, 7 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 4 s, febdaa2 |
| mult | exit 0, 51 s, febdaa2 | exit 0, 239 s, febdaa2 | exit 0, 39 s, febdaa2 | exit 0, 85 s, febdaa2 | exit 0, 69 s, febdaa2 | exit 0, 40 s, febdaa2 |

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
| summer | exit 0, 4 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 3 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 5 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 5 s, febdaa2 | exit 0, 5 s, febdaa2 | exit 0, 5 s, febdaa2 | exit 0, 5 s, febdaa2 | exit 0, 4 s, febdaa2 | exit 0, 5 s, febdaa2 |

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
| lane | s_fs_hot | rows not measured: prbs_tt prbs_tt_bits prbs prbs_bits eye_height eye_width energy model_agreement dr2_vref_offset_lo dr2_vref_offset_hi dr14_eye_margin — lane s_fs_hot: the command of bench lane exited with 1: model: the model's responses disagree with the transistor front end at s_fs_hot: front_end_fit_pct = 10.15 > 10 (char/prbs/fit.txt holds both waveforms); see build/sweep/lane/lane/s_fs_hot/spec/lane/s_fs_hot/command.log |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot |
|---|---|---|---|---|---|---|
| lane | exit 0, 1593 s, f411fe1 | exit 0, 2268 s, 2dc0792 | exit 1, 320 s, f411fe1+changes | exit 0, 2170 s, 2dc0792 | exit 0, 1710 s, 5414966 | exit 0, 1359 s, 5414966 |

## The CR slip (DR9): the cr_diff series capacitors ten times too small

A scratch copy of the tree (`build/sweep/crslip/tree`) with each MIM of `cells/cr_diff.spice`
at w/sqrt(10) by l/sqrt(10) (its diff against the tree is below); the benches at `tt`.

```
55,56c55,56
< XC0p inp ap sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
< XC0n inn an sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
---
> XC0p inp ap sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
> XC0n inn an sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
65,66c65,66
< XC1p ap outp sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
< XC1n an outn sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
---
> XC1p ap outp sky130_fd_pr__cap_mim_m3_1 w=1.625 l=1.625
> XC1n an outn sky130_fd_pr__cap_mim_m3_1 w=1.625 l=1.625
```

`cr_diff` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| cr_cin_ff | 43.0795 | 5.14725 | 0.119 |
| cr_gain | 0.0494967 | 0.00490868 | 0.0992 |
| cr_hf_gain | 0.434441 | 0.0696551 | 0.16 |
| cr_out_cm_v | 1.37148 | 1.37148 | 1 |
| cr_phase_1g_deg | 93.5636 | 83.8705 | 0.896 |
| cr_phase_2g_deg | 84.0697 | 76.6908 | 0.912 |
| cr_rc_2g_ps | 9.01554 | 0.767658 | 0.0851 |
| cr_rc_ps | 6.82534 | 0.779253 | 0.114 |
| cr_tau_ps | 22.5555 | 8.89035 | 0.394 |
| f45 | 7.056149e+09 | 1.790199e+10 | 2.54 |

`fext` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| best_code | 3.324 | 15 | 4.51 |
| fext_left_at_lag_pct | 14.12 | 67.43 | 4.78 |
| fext_left_pct | 58.79 | 78.98 | 1.34 |
| fext_peak_mv | 11.25 | 12.98 | 1.15 |
| fext_rms_mv | 2.588 | 2.844 | 1.1 |
| tap_lag_ps | 54.4 | 64.04 | 1.18 |
| tap_reach | 3.519 | 0.2964 | 0.0842 |

`model` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| c_pulse_peak_mv | 242.3 | 245 | 1.01 |
| cancelled_eye_mv | 196.79 | 198.55 | 1.01 |
| cancelled_eye_width_ui | 0.990 | 0.980 | 0.99 |
| char_cpu_s | 288.49 | 179.43 | 0.622 |
| char_cpu_s_aperture | 14.78 | 8.49 | 0.574 |
| char_cpu_s_clk_0 | 23.91 | 7.77 | 0.325 |
| char_cpu_s_clk_16 | 21.19 | 10.55 | 0.498 |
| char_cpu_s_clk_31 | 19.24 | 10.30 | 0.535 |
| char_cpu_s_dc | 24.34 | 18.82 | 0.773 |
| char_cpu_s_dly | 21.65 | 11.83 | 0.546 |
| char_cpu_s_gains | 10.58 | 7.98 | 0.754 |
| char_cpu_s_ladder | 3.08 | 1.95 | 0.633 |
| char_cpu_s_prbs | 48.27 | 32.46 | 0.672 |
| char_cpu_s_steps_a | 52.23 | 34.89 | 0.668 |
| char_cpu_s_steps_b | 19.67 | 14.12 | 0.718 |
| char_cpu_s_steps_c | 27.07 | 17.78 | 0.657 |
| char_cpu_s_vref | 2.48 | 2.49 | 1 |
| ckb_ps | 490.70 | 490.70 | 1 |
| clk_ps_cd0 | 1546.42 | 1546.42 | 1 |
| clk_ps_cd31 | 2548.50 | 2548.50 | 1 |
| dly_ps_ld0 | 361.5620 | 361.5620 | 1 |
| dly_ps_ld15 | 653.7900 | 653.7900 | 1 |
| fext_best_rms_code_l | 2 | 15 | 7.5 |
| fext_best_rms_code_r | 2 | 15 | 7.5 |
| fext_best_sampled_code_l | 7 | 15 | 2.14 |
| fext_best_sampled_code_r | 7 | 15 | 2.14 |
| fext_lag_ps_l | 50.0 | 60.0 | 1.2 |
| fext_lag_ps_r | 50.0 | 60.0 | 1.2 |
| fext_left_pct_l | 52.3 | 67.0 | 1.28 |
| fext_left_pct_r | 52.5 | 67.1 | 1.28 |
| fext_reach_l | 4.821 | 0.409 | 0.0848 |
| fext_reach_r | 4.793 | 0.403 | 0.0841 |
| fext_rms_mv_l | 2.228 | 2.458 | 1.1 |
| fext_rms_mv_r | 2.261 | 2.493 | 1.1 |
| fl_pulse_peak_mv | -37.55 | 3.668 | -0.0977 |
| fr_pulse_peak_mv | -38.02 | 3.705 | -0.0974 |
| front_end_bias_mv | 0.09567 | -0.05333 | -0.557 |
| front_end_fit_pct | 3.642 | 3.586 | 0.985 |
| front_end_peak_err_mv | 9.425 | 9.761 | 1.04 |
| front_end_signal_mv | 99.67 | 101 | 1.01 |
| ladder_mv_t0 | 0.0000 | 0.0000 | - |
| ladder_mv_t31 | 357.2440 | 357.2440 | 1 |
| ld_ref | 7 | 7 | 1 |
| log10_ber | -337.39 | -352.75 | 1.05 |
| model_bits | 127 | 127 | 1 |
| model_margin_mv | 94.85 | 88.42 | 0.932 |
| p_pulse_peak_mv | 191.1 | 194.4 | 1.02 |
| quiet_eye_mv | 199.46 | 199.37 | 1 |
| quiet_eye_width_ui | 0.990 | 0.980 | 0.99 |
| slicer_aperture_ps | -41.3257 | -41.3257 | 1 |
| train_check_bits | 32768 | 32768 | 1 |
| train_check_errors | 0 | 0 | - |
| train_done | 1 | 1 | 1 |
| train_words | 184565 | 184566 | 1 |
| tx_delay_n_ps | 11.56 | 11.56 | 1 |
| tx_delay_v_ps | 194.38 | 194.38 | 1 |
| uncancelled_eye_mv | 181.30 | 187.84 | 1.04 |
| uncancelled_eye_width_ui | 0.990 | 0.980 | 0.99 |
| uncancelled_xtalk_eye_pct | 90.89 | 94.22 | 1.04 |
| victim_c | 13 | 13 | 1 |
| victim_cd | 22 | 6 | 0.273 |
| victim_fl | 6 | 15 | 2.5 |
| victim_fr | 6 | 15 | 2.5 |
| victim_ld | 1 | 0 | 0 |
| victim_p | -1 | -1 | 1 |
| victim_t | 8 | 8 | 1 |
| victim_vr | 7 | 7 | 1 |
| vref_mv_vr8 | 1428.75 | 1428.75 | 1 |
| words_run_skew0 | 184565 | 184566 | 1 |
| words_run_worst | 184550 | 184566 | 1 |
| worst_skew_ui | 0.6875 | 0.6250 | 0.909 |
| xl_pulse_peak_mv | -7.789 | -8.961 | 1.15 |
| xr_pulse_peak_mv | -7.933 | -9.199 | 1.16 |
| xtalk_eye_pct | 98.66 | 99.59 | 1.01 |
| y0_c_mv | -135.013 | -135.013 | 1 |
| y1_c_mv | 125.886 | 125.886 | 1 |

Row lines of the same runs, the tree:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 22.5555 ps, met | schematic |
| cr_diff | cr_tau_hi | at most 40 | 22.5555 ps, met | schematic |
| fext | dr23_tap_reach | at least 2 | 3.519 x, met | schematic |
| fext | dr23_fext_left | at most 50 | 58.79 %, **missed** | schematic |
| model | xtalk_eye | at least 80 | 98.66 %, met | schematic |
| model | training | at most 262144 | 184565 words, met | schematic |
| model | ber_estimate | at most -12 | -337.39 log10, met | schematic |
| model | long_trace |  | not measured | - |
| model | model_front_end_fit | at most 10 | 3.642 %, met | schematic |

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| model | tt | rows not measured: long_trace — model tt: c_pulse_peak_mv=242.3, p_pulse_peak_mv=191.1, xl_pulse_peak_mv=-7.789, xr_pulse_peak_mv=-7.933, fl_pulse_peak_mv=-37.55, fr_pulse_peak_mv=-38.02, ld_ref=7, dly_ps_ld0=361.56, dly_ps_ld15=653.79, clk_ps_cd0=1546.4, clk_ps_cd31=2548.5, ckb_ps=490.7, ladder_mv_t0=0, ladder_mv_t31=357.24, slic |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | tt |
|---|---|
| cr_diff | exit 0, 2 s, 2d5db0d |
| fext | exit 1, 104 s, 2d5db0d |
| model | exit 0, 175 s, 2d5db0d |

and the copy:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 8.89035 ps, **missed** | schematic |
| cr_diff | cr_tau_hi | at most 40 | 8.89035 ps, met | schematic |
| fext | dr23_tap_reach | at least 2 | 0.2964 x, **missed** | schematic |
| fext | dr23_fext_left | at most 50 | 78.98 %, **missed** | schematic |
| model | xtalk_eye | at least 80 | 99.59 %, met | schematic |
| model | training | at most 262144 | 184566 words, met | schematic |
| model | ber_estimate | at most -12 | -352.75 log10, met | schematic |
| model | long_trace |  | not measured | - |
| model | model_front_end_fit | at most 10 | 3.586 %, met | schematic |

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| model | tt | rows not measured: long_trace — model tt: c_pulse_peak_mv=245, p_pulse_peak_mv=194.4, xl_pulse_peak_mv=-8.961, xr_pulse_peak_mv=-9.199, fl_pulse_peak_mv=3.668, fr_pulse_peak_mv=3.705, ld_ref=7, dly_ps_ld0=361.56, dly_ps_ld15=653.79, clk_ps_cd0=1546.4, clk_ps_cd31=2548.5, ckb_ps=490.7, ladder_mv_t0=0, ladder_mv_t31=357.24, slicer_a |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | tt |
|---|---|
| cr_diff | exit 1, 1 s, no git (a copy) |
| fext | exit 1, 70 s, no git (a copy) |
| model | exit 0, 117 s, no git (a copy) |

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
- The CR slip (DR9) at tt, rerun on the present FEXT path (cr_diff into fext_amp), each MIM of
  cr_diff at a tenth of its area: `cr_diff` gives 0.114 of the in-band R*C (0.78 against 6.83 ps) and
  a tau of 8.9 ps against 22.6 (`cr_tau_lo`, 20 ps: met on the tree, missed on the copy); `fext`
  gives a reach of 0.30 against 3.52 (`dr23_tap_reach`, 2: met on the tree, missed on the copy) and
  79.0% of the FEXT's rms left against 58.8% (`dr23_fext_left`, 50: missed on both). The slip is
  caught by two rows that the tree meets. The `model` bench does not catch it: training puts both
  FEXT codes at +15 (6 on the tree), the model's FEXT reach falls from 4.8 to 0.41, and
  `xtalk_eye_pct` reads 99.59% against 98.66% (row 80%), since the FEXT lands on the crossings
  (DR9). The model's log10 error rates, -352.8 and -337.4, are estimates (2 mV rms noise, 8 ps rms
  jitter).
