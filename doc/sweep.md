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
| summer | summer_bw | at least 1.4 | 1.99536 GHz, met | 1.97396 GHz, met | 1.96545 GHz, met | 2.0856 GHz, met | 1.80341 GHz, met | 2.29686 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 25.8086 mV, met | 11.2031 mV, met | 17.0177 mV, met | 5.88604 mV, met | 9.55887 mV, met | 21.0192 mV, met | schematic |
| summer | mult_current | at most 2 | 1.63353 mA, met | 1.67745 mA, met | 1.19316 mA, met | 1.26966 mA, met | 1.23632 mA, met | 1.69174 mA, met | schematic |
| summer | dr13_summer_bw_sch | at least 1.71 | 1.99536 GHz, met (row bound at ss_hot only) | 1.97396 GHz, met (row bound at ss_hot only) | 1.96545 GHz, met (row bound at ss_hot only) | 2.0856 GHz, met (row bound at ss_hot only) | 1.80341 GHz, met (row bound at ss_hot only) | 2.29686 GHz, met (row bound at ss_hot only) | schematic |
| summer | cursor_gain_15 | no row | 0.54133, no row | 0.63754, no row | 0.52806, no row | 0.61657, no row | 0.64277, no row | 0.51777, no row | schematic |
| summer | sum_cm_all15_v | no row | 1.2567, no row | 1.4112, no row | 1.2683, no row | 1.4129, no row | 1.4161, no row | 1.2667, no row | schematic |
| summer | sum_cm_all0_v | no row | 1.2997, no row | 1.4287, no row | 1.2995, no row | 1.4234, no row | 1.4271, no row | 1.3035, no row | schematic |
| summer | summer_supply_all15_ma | no row | 8.4715, no row | 9.2061, no row | 7.0252, no row | 7.5624, no row | 7.1333, no row | 9.3185, no row | schematic |
| mult | mult_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | schematic |
| mult | mult_linearity | at most 5 | 0.138 %, met | 0.072 %, met | 0.086 %, met | 0.062 %, met | 0.049 %, met | 0.114 %, met | schematic |
| mult | mult_monotonic_tt | at most 0 | 0 steps, met (row bound at tt only) | 0 steps, met (row bound at tt only) | 0 steps, met (row bound at tt only) | 0 steps, met (row bound at tt only) | 0 steps, met (row bound at tt only) | 0 steps, met (row bound at tt only) | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot |
|---|---|---|---|---|---|---|
| summer | exit 0, 13 s, c71809b | exit 0, 28 s, c71809b | exit 0, 14 s, c71809b | exit 0, 18 s, c71809b | exit 0, 19 s, c71809b | exit 0, 13 s, c71809b |
| mult | exit 0, 117 s, c71809b | exit 0, 566 s, c71809b | exit 0, 79 s, c71809b | exit 0, 238 s, c71809b | exit 0, 335 s, c71809b | exit 0, 101 s, c71809b |

## The summer at hot, low supply: MOS corner against passives

125 C and 1.71 V at every corner below; `h_M_R` is MOS corner M with resistors and capacitors R
(typ: typical). Below the tables, the same figures as a matrix.

| bench | row | limit | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high | from |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| summer | summer_bw | at least 1.4 | 1.9877 GHz, met | 2.20335 GHz, met | 1.81331 GHz, met | 1.91213 GHz, met | 2.1072 GHz, met | 1.75242 GHz, met | 2.05864 GHz, met | 2.29686 GHz, met | 1.86733 GHz, met | 1.99536 GHz, met | 2.20534 GHz, met | 1.82146 GHz, met | 1.96545 GHz, met | 2.18672 GHz, met | 1.78801 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 17.0572 mV, met | 27.5214 mV, met | 13.5833 mV, met | 22.3389 mV, met | 33.7853 mV, met | 15.7875 mV, met | 19.3519 mV, met | 21.0192 mV, met | 23.009 mV, met | 25.8086 mV, met | 25.6155 mV, met | 38.2905 mV, met | 17.0177 mV, met | 30.1576 mV, met | 16.5302 mV, met | schematic |
| summer | mult_current | at most 2 | 1.40905 mA, met | 1.53725 mA, met | 1.30838 mA, met | 1.26915 mA, met | 1.37804 mA, met | 1.18302 mA, met | 1.54407 mA, met | 1.69174 mA, met | 1.43093 mA, met | 1.63353 mA, met | 1.73898 mA, met | 1.55569 mA, met | 1.19316 mA, met | 1.30554 mA, met | 1.1056 mA, met | schematic |
| summer | dr13_summer_bw_sch | at least 1.71 | 1.9877 GHz, met (row bound at ss_hot only) | 2.20335 GHz, met (row bound at ss_hot only) | 1.81331 GHz, met (row bound at ss_hot only) | 1.91213 GHz, met (row bound at ss_hot only) | 2.1072 GHz, met (row bound at ss_hot only) | 1.75242 GHz, met (row bound at ss_hot only) | 2.05864 GHz, met (row bound at ss_hot only) | 2.29686 GHz, met (row bound at ss_hot only) | 1.86733 GHz, met (row bound at ss_hot only) | 1.99536 GHz, met (row bound at ss_hot only) | 2.20534 GHz, met (row bound at ss_hot only) | 1.82146 GHz, met (row bound at ss_hot only) | 1.96545 GHz, met (row bound at ss_hot only) | 2.18672 GHz, met (row bound at ss_hot only) | 1.78801 GHz, met (row bound at ss_hot only) | schematic |
| summer | cursor_gain_15 | no row | 0.53601, no row | 0.50192, no row | 0.56331, no row | 0.51298, no row | 0.47798, no row | 0.54127, no row | 0.55048, no row | 0.51777, no row | 0.57643, no row | 0.54133, no row | 0.50797, no row | 0.56775, no row | 0.52806, no row | 0.494, no row | 0.55532, no row | schematic |
| summer | sum_cm_all15_v | no row | 1.2713, no row | 1.2742, no row | 1.2689, no row | 1.277, no row | 1.2798, no row | 1.2749, no row | 1.2632, no row | 1.2667, no row | 1.2595, no row | 1.2567, no row | 1.2679, no row | 1.2442, no row | 1.2683, no row | 1.2714, no row | 1.266, no row | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| summer | exit 0, 14 s, c71809b | exit 0, 10 s, c71809b | exit 0, 10 s, c71809b | exit 0, 10 s, c71809b | exit 0, 10 s, c71809b | exit 0, 11 s, c71809b | exit 0, 11 s, c71809b | exit 0, 11 s, c71809b | exit 0, 17 s, c71809b | exit 0, 12 s, c71809b | exit 0, 12 s, c71809b | exit 0, 14 s, c71809b | exit 0, 14 s, c71809b | exit 0, 13 s, c71809b | exit 0, 12 s, c71809b |

`summer_bw` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | 1.9877 | 2.20335 | 1.81331 |
| ss | 1.91213 | 2.1072 | 1.75242 |
| ff | 2.05864 | 2.29686 | 1.86733 |
| sf | 1.99536 | 2.20534 | 1.82146 |
| fs | 1.96545 | 2.18672 | 1.78801 |

`cursor_gain_15` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | 0.53601 | 0.501924 | 0.563313 |
| ss | 0.512976 | 0.47798 | 0.541269 |
| ff | 0.550485 | 0.517771 | 0.576431 |
| sf | 0.541333 | 0.507974 | 0.567746 |
| fs | 0.528061 | 0.493999 | 0.555324 |

## The lane

| bench | row | limit | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot | from |
|---|---|---|---|---|---|---|---|---|---|
| lane | prbs_tt | at most 0 | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | schematic |
| lane | prbs_tt_bits | at least 127 | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | schematic |
| lane | prbs | at most 0 | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | schematic |
| lane | prbs_bits | at least 127 | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | schematic |
| lane | eye_height | at least 120 | 185.793 mV, met | 239.796 mV, met | 177.841 mV, met | 240.394 mV, met | 268.268 mV, met | 167.629 mV, met | schematic |
| lane | eye_width | at least 0.55 | 0.956 UI, met | 0.984 UI, met | 0.968 UI, met | 0.968 UI, met | 0.952 UI, met | 0.98 UI, met | schematic |
| lane | energy | at most 55 | 37.9001 pJ/bit, met | 50.7413 pJ/bit, met | 36.8187 pJ/bit, met | 52.2199 pJ/bit, met | 53.9398 pJ/bit, met | 42.9028 pJ/bit, met | schematic |
| lane | model_agreement | at most 20 | 2.07 %, met | 1.33 %, met | 2.23 %, met | 0.17 %, met | 3.53 %, met | 5.95 %, met | schematic |
| lane | dr2_vref_offset_lo | at least -25 | -18.2 mV, met | -14.15 mV, met | -14.73 mV, met | -10 mV, met | -15.68 mV, met | -6.17 mV, met | schematic |
| lane | dr2_vref_offset_hi | at most 25 | -18.2 mV, met | -14.15 mV, met | -14.73 mV, met | -10 mV, met | -15.68 mV, met | -6.17 mV, met | schematic |
| lane | dr14_eye_margin | at least 60 | 84.888 mV, met | 117.061 mV, met | 82.627 mV, met | 115.354 mV, met | 128.695 mV, met | 78.65 mV, met | schematic |
| lane | dr29_step_errors | at most 0 | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | schematic |
| lane | dr29_step_bits | at least 48 | 56 bits, met | 56 bits, met | 56 bits, met | 56 bits, met | 56 bits, met | 56 bits, met | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot |
|---|---|---|---|---|---|---|
| lane | exit 0, 1190 s, c71809b | exit 0, 1543 s, c71809b | exit 0, 949 s, c71809b | exit 0, 1481 s, c71809b | exit 0, 1685 s, c71809b | exit 0, 1254 s, c71809b |

## The CR slip (DR9): the cr_diff series capacitors ten times too small

A scratch copy of the tree (`build/sweep/crslip/tree`) with each MIM of `cells/cr_diff.spice`
at w/sqrt(10) by l/sqrt(10) (its diff against the tree is below); the benches at `tt`.

```
59,60c59,60
< XC0p inp ap sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
< XC0n inn an sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
---
> XC0p inp ap sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
> XC0n inn an sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
69,70c69,70
< XC1p ap outp sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
< XC1n an outn sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
---
> XC1p ap outp sky130_fd_pr__cap_mim_m3_1 w=1.625 l=1.625
> XC1n an outn sky130_fd_pr__cap_mim_m3_1 w=1.625 l=1.625
```

`cr_diff` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| cr_cin_ff | 43.0789 | 5.14725 | 0.119 |
| cr_cin_ft3_ff | 43.0997 | 5.14743 | 0.119 |
| cr_gain | 0.0494482 | 0.00490401 | 0.0992 |
| cr_hf_gain | 0.433677 | 0.0694837 | 0.16 |
| cr_out_cm_v | 1.37148 | 1.37148 | 1 |
| cr_phase_1g_deg | 93.5339 | 83.834 | 0.896 |
| cr_phase_2g_deg | 84.1324 | 76.7304 | 0.912 |
| cr_rc_2g_ps | 8.99054 | 0.765188 | 0.0851 |
| cr_rc_ps | 6.82534 | 0.779253 | 0.114 |
| cr_tau_ft3_ps | 24.8437 | 10.8576 | 0.437 |
| cr_tau_ps | 22.2649 | 8.94261 | 0.402 |
| f45 | 7.148247e+09 | 1.779738e+10 | 2.49 |
| f45_ft3 | 6.406237e+09 | 1.465836e+10 | 2.29 |

`fext` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| best_code | 6.176 | 15 | 2.43 |
| best_ft | 1 | 0 | 0 |
| fext_left_at_lag_pct | 24.43 | 69.26 | 2.84 |
| fext_left_pct | 48.16 | 79.95 | 1.66 |
| fext_peak_mv | 13.18 | 15.17 | 1.15 |
| fext_rms_mv | 3.03 | 3.326 | 1.1 |
| ft0_best_code | 3.523 | 15 | 4.26 |
| ft0_fext_left_at_lag_pct | 15.04 | 69.26 | 4.61 |
| ft0_fext_left_pct | 59.14 | 79.95 | 1.35 |
| ft0_tap_lag_ps | 54.39 | 63.76 | 1.17 |
| ft0_tap_reach | 3.34 | 0.2814 | 0.0843 |
| ft1_best_code | 6.176 | 15 | 2.43 |
| ft1_fext_left_at_lag_pct | 24.43 | 81.09 | 3.32 |
| ft1_fext_left_pct | 48.16 | 84.52 | 1.75 |
| ft1_tap_lag_ps | 35.89 | 44.08 | 1.23 |
| ft1_tap_reach | 2.198 | 0.184 | 0.0837 |
| ft2_best_code | 7.803 | 15 | 1.92 |
| ft2_fext_left_at_lag_pct | 47.81 | 86.75 | 1.81 |
| ft2_fext_left_pct | 53.8 | 87.95 | 1.63 |
| ft2_tap_lag_ps | 21.25 | 29.1 | 1.37 |
| ft2_tap_reach | 1.68 | 0.1405 | 0.0836 |
| ft3_best_code | 11.32 | 15 | 1.33 |
| ft3_fext_left_at_lag_pct | 51.43 | 91.04 | 1.77 |
| ft3_fext_left_pct | 54.13 | 91.51 | 1.69 |
| ft3_tap_lag_ps | 14.33 | 21.79 | 1.52 |
| ft3_tap_reach | 1.171 | 0.09802 | 0.0837 |
| tap_lag_ps | 35.89 | 63.76 | 1.78 |
| tap_reach | 2.198 | 0.2814 | 0.128 |

`model` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| c_pulse_peak_mv | 270.7 | 274 | 1.01 |
| cancelled_eye_mv | 205.83 | 209.82 | 1.02 |
| cancelled_eye_width_ui | 0.960 | 0.990 | 1.03 |
| char_cpu_s | 406.27 | 360.49 | 0.887 |
| char_cpu_s_aperture | 14.02 | 13.20 | 0.942 |
| char_cpu_s_clk | 47.81 | 42.08 | 0.88 |
| char_cpu_s_dc | 31.57 | 27.88 | 0.883 |
| char_cpu_s_dly | 36.53 | 33.03 | 0.904 |
| char_cpu_s_gains | 47.87 | 53.49 | 1.12 |
| char_cpu_s_ladder | 2.82 | 2.36 | 0.837 |
| char_cpu_s_prbs | 64.73 | 54.11 | 0.836 |
| char_cpu_s_steps_a | 50.95 | 46.07 | 0.904 |
| char_cpu_s_steps_b | 23.80 | 17.33 | 0.728 |
| char_cpu_s_steps_c | 83.09 | 68.40 | 0.823 |
| char_cpu_s_vref | 3.08 | 2.54 | 0.825 |
| ckb_ps | 495.99 | 495.99 | 1 |
| clk_ps_cd0 | 1551.59 | 1551.59 | 1 |
| clk_ps_cd31 | 2552.08 | 2552.08 | 1 |
| dly_ps_ld0 | 360.2740 | 360.2740 | 1 |
| dly_ps_ld15 | 653.0150 | 653.0150 | 1 |
| fext_best_rms_code_l | 4 | 15 | 3.75 |
| fext_best_rms_code_r | 4 | 15 | 3.75 |
| fext_best_sampled_code_l | 9 | 15 | 1.67 |
| fext_best_sampled_code_r | 10 | 15 | 1.5 |
| fext_lag_ps_l | 35.0 | 25.0 | 0.714 |
| fext_lag_ps_l_ft0 | 50.0 | 60.0 | 1.2 |
| fext_lag_ps_l_ft1 | 35.0 | 40.0 | 1.14 |
| fext_lag_ps_l_ft2 | 20.0 | 25.0 | 1.25 |
| fext_lag_ps_l_ft3 | 10.0 | 20.0 | 2 |
| fext_lag_ps_r | 35.0 | 25.0 | 0.714 |
| fext_lag_ps_r_ft0 | 50.0 | 60.0 | 1.2 |
| fext_lag_ps_r_ft1 | 35.0 | 40.0 | 1.14 |
| fext_lag_ps_r_ft2 | 20.0 | 25.0 | 1.25 |
| fext_lag_ps_r_ft3 | 10.0 | 20.0 | 2 |
| fext_left_pct | 45.84 | 83.14 | 1.81 |
| fext_left_pct_l | 45.4 | 83.0 | 1.83 |
| fext_left_pct_l_ft0 | 56.8 | 72.0 | 1.27 |
| fext_left_pct_l_ft1 | 45.4 | 77.8 | 1.71 |
| fext_left_pct_l_ft2 | 53.1 | 83.0 | 1.56 |
| fext_left_pct_l_ft3 | 53.8 | 88.1 | 1.64 |
| fext_left_pct_r | 45.8 | 83.1 | 1.81 |
| fext_left_pct_r_ft0 | 57.2 | 72.4 | 1.27 |
| fext_left_pct_r_ft1 | 45.8 | 78.1 | 1.71 |
| fext_left_pct_r_ft2 | 53.1 | 83.1 | 1.56 |
| fext_left_pct_r_ft3 | 53.8 | 88.2 | 1.64 |
| fext_reach | 2.616 | 0.165 | 0.0631 |
| fext_reach_l | 2.616 | 0.165 | 0.0631 |
| fext_reach_l_ft0 | 4.027 | 0.339 | 0.0842 |
| fext_reach_l_ft1 | 2.616 | 0.219 | 0.0837 |
| fext_reach_l_ft2 | 1.966 | 0.165 | 0.0839 |
| fext_reach_l_ft3 | 1.367 | 0.114 | 0.0834 |
| fext_reach_r | 2.617 | 0.165 | 0.063 |
| fext_reach_r_ft0 | 4.021 | 0.337 | 0.0838 |
| fext_reach_r_ft1 | 2.617 | 0.218 | 0.0833 |
| fext_reach_r_ft2 | 1.976 | 0.165 | 0.0835 |
| fext_reach_r_ft3 | 1.371 | 0.114 | 0.0832 |
| fext_rms_mv_l | 2.911 | 3.215 | 1.1 |
| fext_rms_mv_r | 2.942 | 3.252 | 1.11 |
| fl_0_pulse_peak_mv | -41.75 | 4.053 | -0.0971 |
| fl_1_pulse_peak_mv | 27.13 | 2.62 | 0.0966 |
| fl_2_pulse_peak_mv | 20.39 | 1.979 | 0.0971 |
| fl_3_pulse_peak_mv | 14.17 | 1.368 | 0.0965 |
| fr_0_pulse_peak_mv | -42.17 | 4.102 | -0.0973 |
| fr_1_pulse_peak_mv | 27.44 | 2.656 | 0.0968 |
| fr_2_pulse_peak_mv | 20.72 | 2.002 | 0.0966 |
| fr_3_pulse_peak_mv | 14.37 | 1.392 | 0.0969 |
| front_end_bias_mv | 0.2564 | 0.154 | 0.601 |
| front_end_fit_pct | 2.592 | 2.552 | 0.985 |
| front_end_peak_err_mv | 7.733 | 8.473 | 1.1 |
| front_end_signal_mv | 109.8 | 112.2 | 1.02 |
| ft | 1 | 2 | 2 |
| ladder_mv_t0 | 0.0000 | 0.0000 | - |
| ladder_mv_t31 | 357.2440 | 357.2440 | 1 |
| ld_ref | 7 | 7 | 1 |
| log10_ber | -356.59 | -410.97 | 1.15 |
| model_bits | 127 | 127 | 1 |
| model_margin_mv | 101.75 | 96.90 | 0.952 |
| p_pulse_peak_mv | 204.5 | 208.2 | 1.02 |
| quiet_eye_mv | 207.65 | 226.17 | 1.09 |
| quiet_eye_width_ui | 0.980 | 0.990 | 1.01 |
| slicer_aperture_ps | -41.3257 | -41.3257 | 1 |
| train_check_bits | 32768 | 32768 | 1 |
| train_check_errors | 0 | 0 | - |
| train_done | 1 | 1 | 1 |
| train_words | 212234 | 226584 | 1.07 |
| tx_delay_n_ps | 11.57 | 11.57 | 1 |
| tx_delay_v_ps | 192.08 | 192.08 | 1 |
| uncancelled_eye_mv | 193.36 | 207.58 | 1.07 |
| uncancelled_eye_width_ui | 0.980 | 0.990 | 1.01 |
| uncancelled_xtalk_eye_pct | 93.12 | 91.78 | 0.986 |
| victim_c | 13 | 13 | 1 |
| victim_cd | 21 | 6 | 0.286 |
| victim_fl | 8 | 15 | 1.88 |
| victim_fr | 9 | 15 | 1.67 |
| victim_ft | 1 | 2 | 2 |
| victim_ld | 2 | 1 | 0.5 |
| victim_p | -2 | -1 | 0.5 |
| victim_t | 9 | 9 | 1 |
| victim_vr | 7 | 7 | 1 |
| vref_mv_vr8 | 1428.75 | 1428.75 | 1 |
| words_run_skew0 | 210906 | 226570 | 1.07 |
| words_run_worst | 212234 | 226584 | 1.07 |
| worst_skew_ui | 0.6250 | 0.6875 | 1.1 |
| xl_pulse_peak_mv | -10.37 | -11.97 | 1.15 |
| xr_pulse_peak_mv | -10.49 | -12.16 | 1.16 |
| xtalk_eye_pct | 99.12 | 92.77 | 0.936 |
| y0_c_mv | -148.274 | -148.274 | 1 |
| y1_c_mv | 138.582 | 138.582 | 1 |

Row lines of the same runs, the tree:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 22.2649 ps, met | schematic |
| cr_diff | cr_tau_hi | at most 40 | 22.2649 ps, met | schematic |
| fext | ft0_tap_reach | no row | 3.34, no row | schematic |
| fext | ft0_tap_lag_ps | no row | 54.39, no row | schematic |
| fext | ft0_best_code | no row | 3.523, no row | schematic |
| fext | ft0_fext_left_pct | no row | 59.14, no row | schematic |
| fext | ft0_fext_left_at_lag_pct | no row | 15.04, no row | schematic |
| fext | ft1_tap_reach | no row | 2.198, no row | schematic |
| fext | ft1_tap_lag_ps | no row | 35.89, no row | schematic |
| fext | ft1_best_code | no row | 6.176, no row | schematic |
| fext | ft1_fext_left_pct | no row | 48.16, no row | schematic |
| fext | ft1_fext_left_at_lag_pct | no row | 24.43, no row | schematic |
| fext | ft2_tap_reach | no row | 1.68, no row | schematic |
| fext | ft2_tap_lag_ps | no row | 21.25, no row | schematic |
| fext | ft2_best_code | no row | 7.803, no row | schematic |
| fext | ft2_fext_left_pct | no row | 53.8, no row | schematic |
| fext | ft2_fext_left_at_lag_pct | no row | 47.81, no row | schematic |
| fext | ft3_tap_reach | no row | 1.171, no row | schematic |
| fext | ft3_tap_lag_ps | no row | 14.33, no row | schematic |
| fext | ft3_best_code | no row | 11.32, no row | schematic |
| fext | ft3_fext_left_pct | no row | 54.13, no row | schematic |
| fext | ft3_fext_left_at_lag_pct | no row | 51.43, no row | schematic |
| fext | best_ft | no row | 1, no row | schematic |
| fext | fext_peak_mv | no row | 13.18, no row | schematic |
| fext | fext_rms_mv | no row | 3.03, no row | schematic |
| fext | tap_reach | no row | 2.198, no row | schematic |
| fext | tap_lag_ps | no row | 35.89, no row | schematic |
| fext | best_code | no row | 6.176, no row | schematic |
| fext | fext_left_pct | no row | 48.16, no row | schematic |
| fext | fext_left_at_lag_pct | no row | 24.43, no row | schematic |
| model | xtalk_eye | at least 80 | 99.12 %, met | schematic |
| model | training | at most 262144 | 212234 words, met | schematic |
| model | ber_estimate | at most -12 | -356.59 log10, met | schematic |
| model | long_trace |  | not measured | - |
| model | dr23_tap_reach | at least 2 | 2.616 x, met | schematic |
| model | dr23_fext_left | at most 50 | 45.84 %, met | schematic |
| model | model_front_end_fit | at most 10 | 2.592 %, met | schematic |
| model | training_tt | at most 262144 | 212234 words, met (row bound at tt only) | schematic |

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| model | tt | rows not measured: long_trace — model tt: c_pulse_peak_mv=270.7, p_pulse_peak_mv=204.5, xl_pulse_peak_mv=-10.37, xr_pulse_peak_mv=-10.49, fl_0_pulse_peak_mv=-41.75, fr_0_pulse_peak_mv=-42.17, fl_1_pulse_peak_mv=27.13, fr_1_pulse_peak_mv=27.44, fl_2_pulse_peak_mv=20.39, fr_2_pulse_peak_mv=20.72, fl_3_pulse_peak_mv=14.17, fr_3_pulse |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | tt |
|---|---|
| cr_diff | exit 0, 3 s, c71809b |
| fext | exit 0, 337 s, c71809b |
| model | exit 0, 172 s, c71809b |

and the copy:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 8.94261 ps, **missed** | schematic |
| cr_diff | cr_tau_hi | at most 40 | 8.94261 ps, met | schematic |
| fext | ft0_tap_reach | no row | 0.2814, no row | schematic |
| fext | ft0_tap_lag_ps | no row | 63.76, no row | schematic |
| fext | ft0_best_code | no row | 15, no row | schematic |
| fext | ft0_fext_left_pct | no row | 79.95, no row | schematic |
| fext | ft0_fext_left_at_lag_pct | no row | 69.26, no row | schematic |
| fext | ft1_tap_reach | no row | 0.184, no row | schematic |
| fext | ft1_tap_lag_ps | no row | 44.08, no row | schematic |
| fext | ft1_best_code | no row | 15, no row | schematic |
| fext | ft1_fext_left_pct | no row | 84.52, no row | schematic |
| fext | ft1_fext_left_at_lag_pct | no row | 81.09, no row | schematic |
| fext | ft2_tap_reach | no row | 0.1405, no row | schematic |
| fext | ft2_tap_lag_ps | no row | 29.1, no row | schematic |
| fext | ft2_best_code | no row | 15, no row | schematic |
| fext | ft2_fext_left_pct | no row | 87.95, no row | schematic |
| fext | ft2_fext_left_at_lag_pct | no row | 86.75, no row | schematic |
| fext | ft3_tap_reach | no row | 0.09802, no row | schematic |
| fext | ft3_tap_lag_ps | no row | 21.79, no row | schematic |
| fext | ft3_best_code | no row | 15, no row | schematic |
| fext | ft3_fext_left_pct | no row | 91.51, no row | schematic |
| fext | ft3_fext_left_at_lag_pct | no row | 91.04, no row | schematic |
| fext | best_ft | no row | 0, no row | schematic |
| fext | fext_peak_mv | no row | 15.17, no row | schematic |
| fext | fext_rms_mv | no row | 3.326, no row | schematic |
| fext | tap_reach | no row | 0.2814, no row | schematic |
| fext | tap_lag_ps | no row | 63.76, no row | schematic |
| fext | best_code | no row | 15, no row | schematic |
| fext | fext_left_pct | no row | 79.95, no row | schematic |
| fext | fext_left_at_lag_pct | no row | 69.26, no row | schematic |
| model | xtalk_eye | at least 80 | 92.77 %, met | schematic |
| model | training | at most 262144 | 226584 words, met | schematic |
| model | ber_estimate | at most -12 | -410.97 log10, met | schematic |
| model | long_trace |  | not measured | - |
| model | dr23_tap_reach | at least 2 | 0.165 x, **missed** | schematic |
| model | dr23_fext_left | at most 50 | 83.14 %, **missed** | schematic |
| model | model_front_end_fit | at most 10 | 2.552 %, met | schematic |
| model | training_tt | at most 262144 | 226584 words, met (row bound at tt only) | schematic |

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| model | tt | rows not measured: long_trace — model tt: c_pulse_peak_mv=274, p_pulse_peak_mv=208.2, xl_pulse_peak_mv=-11.97, xr_pulse_peak_mv=-12.16, fl_0_pulse_peak_mv=4.053, fr_0_pulse_peak_mv=4.102, fl_1_pulse_peak_mv=2.62, fr_1_pulse_peak_mv=2.656, fl_2_pulse_peak_mv=1.979, fr_2_pulse_peak_mv=2.002, fl_3_pulse_peak_mv=1.368, fr_3_pulse_peak |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | tt |
|---|---|
| cr_diff | exit 1, 3 s, no git (a copy) |
| fext | exit 0, 317 s, no git (a copy) |
| model | exit 1, 152 s, no git (a copy) |

## Findings

Written by hand from the runs above (2026-12-21); kept by `benches/sweep.sh` when it rewrites the
tables. Figures are schematic figures (ngspice, the kit's models) from the runs named, one sample,
no mismatch. Every run here is `make sweep` (JOBS=2) on the tree of c71809b: the cells with mult's
replica-unit loop (3d7d7cc) and mult_bit's ordered switches (DR29), the lane bench with its code
steps in the same transient as the compared bits.

- The summer and its multipliers hold every row at the six sweep corners and at the 15 hot corners:
  monotonic, linearity error <= 0.138% (`mult/s_sf_hot`), the summing node's CM within 38.3 mV of
  vcms at all codes +15 (DR1; `h_sf_high`), each multiplier within 1.74 mA at code 15
  (`h_sf_low`). The record before (cells of 1ffe21b, before the replica-unit loop) missed DR1 at
  the sf corners (up to 161.5 mV) and the current at `h_sf_low` (2.03 mA).
- The summer's slowest corner is ss with high passives at 125 C, 1.71 V: 1.752 GHz at `h_ss_high`
  (the locked ss_hot under another name), then 1.788 GHz at `h_fs_high`; DR22's 1.71 GHz before
  extraction holds by 0.04 GHz.
- The cursor gain at +15 (1 MHz, input CM 1.42 V) is lowest at `h_ss_low` (0.478) and `h_fs_low`
  (0.494); 0.528 at `s_fs_hot`.
- The lane at the six sweep corners (`lane` bench: model steps, training on the model, then the
  transistor lane on the trained codes at the model's worst skew; 128 bits compared, 127 in the
  eye, then the code steps, 56 bits compared in their windows): error-free, every lane row met, 0
  errors in the steps at each. `s_fs_hot`, the corner of DR28: eye 177.8 mV, margin 82.6 mV, vref
  offset -14.7 mV, 36.8 pJ/bit (on the cells of 84a1382, before the bleeds' mend, the bench stopped
  there and the lane on hand-trained codes missed three rows: 117.5 / 52.9 / -25.8 mV). Smallest
  eye 167.6 mV and margin 78.7 mV at `s_ff_hot`; the largest vref offset -18.2 mV at `s_sf_hot`;
  the largest energy 53.9 pJ/bit at `s_ss_cold` (limit 55).
- Run time: the lane runs took 949 to 1,685 s of wall (two at a time on the shared machine).
- The CR slip (DR9) at tt, each MIM of cr_diff at a tenth of its area: `cr_diff`'s tau 8.94 ps
  against 22.26 (`cr_tau_lo`, 20 ps: met on the tree, missed on the copy); the `model` bench's
  `dr23_tap_reach` 0.165 against 2.616 and `dr23_fext_left` 83.1% against 45.8% (both met on the
  tree, missed on the copy): the slip is caught by three rows that the tree meets. `xtalk_eye`
  reads 92.8% against 99.1% (row 80%: met on both, as DR9 expects; the FEXT lands near the
  crossings) and training ends in 226,584 words against 212,234. The `fext` bench gives a reach of
  0.28 against 3.34 at ft 0. The model's log10 error rates, -411.0 and -356.6, are estimates (2 mV
  rms noise, 8 ps rms jitter).
- The one failed run of the record: the slip's `model` runs print no `long_trace` figure (the
  stretch row's 50 mm responses are not built), on the tree and on the copy.
