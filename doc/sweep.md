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
| summer | summer_bw | at least 1.4 | 1.94253 GHz, met | 1.9819 GHz, met | 1.9797 GHz, met | 2.10268 GHz, met | 1.82627 GHz, met | 2.31386 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 141.949 mV, **missed** | 66.9054 mV, **missed** | 17.0176 mV, met | 5.88604 mV, met | 9.55887 mV, met | 33.2207 mV, met | schematic |
| summer | mult_current | at most 2 | 1.9077 mA, met | 1.82621 mA, met | 1.17842 mA, met | 1.24678 mA, met | 1.17525 mA, met | 1.66064 mA, met | schematic |
| summer | dr13_summer_bw_sch | at least 1.71 | 1.94253 GHz, met (row bound at ss_hot only) | 1.9819 GHz, met (row bound at ss_hot only) | 1.9797 GHz, met (row bound at ss_hot only) | 2.10268 GHz, met (row bound at ss_hot only) | 1.82627 GHz, met (row bound at ss_hot only) | 2.31386 GHz, met (row bound at ss_hot only) | schematic |
| summer | cursor_gain_15 | no row | 0.54104, no row | 0.6483, no row | 0.53212, no row | 0.62276, no row | 0.65254, no row | 0.52603, no row | schematic |
| summer | sum_cm_all15_v | no row | 1.1406, no row | 1.3506, no row | 1.2675, no row | 1.4122, no row | 1.4138, no row | 1.2493, no row | schematic |
| summer | sum_cm_all0_v | no row | 1.2997, no row | 1.4287, no row | 1.2995, no row | 1.4234, no row | 1.4271, no row | 1.3035, no row | schematic |
| summer | summer_supply_all15_ma | no row | 8.3162, no row | 8.9842, no row | 6.9538, no row | 7.4676, no row | 6.8808, no row | 8.9767, no row | schematic |
| mult | mult_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | schematic |
| mult | mult_linearity | at most 5 | 0.366 %, met | 0.1 %, met | 0.081 %, met | 0.055 %, met | 0.037 %, met | 0.124 %, met | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot |
|---|---|---|---|---|---|---|
| summer | exit 1, 6 s, 1ffe21b | exit 1, 14 s, 1ffe21b | exit 0, 8 s, 1ffe21b | exit 0, 8 s, 1ffe21b | exit 0, 10 s, 1ffe21b | exit 0, 10 s, 1ffe21b |
| mult | exit 0, 65 s, 1ffe21b | exit 0, 331 s, 1ffe21b | exit 0, 80 s, 1ffe21b | exit 0, 180 s, 1ffe21b | exit 0, 148 s, 1ffe21b | exit 0, 68 s, 1ffe21b |

## The summer at hot, low supply: MOS corner against passives

125 C and 1.71 V at every corner below; `h_M_R` is MOS corner M with resistors and capacitors R
(typ: typical). Below the tables, the same figures as a matrix.

| bench | row | limit | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high | from |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| summer | summer_bw | at least 1.4 | 2.01419 GHz, met | 2.24118 GHz, met | 1.82987 GHz, met | 1.95011 GHz, met | 2.1564 GHz, met | 1.78197 GHz, met | 2.05759 GHz, met | 2.31386 GHz, met | 1.85065 GHz, met | 1.94253 GHz, met | 2.18226 GHz, met | 1.75486 GHz, met | 1.9797 GHz, met | 2.20962 GHz, met | 1.79653 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 23.3916 mV, met | 27.5214 mV, met | 35.2679 mV, met | 22.3389 mV, met | 33.7853 mV, met | 16.162 mV, met | 49.5959 mV, met | 33.2207 mV, met | 63.855 mV, **missed** | 141.949 mV, **missed** | 116.578 mV, **missed** | 161.486 mV, **missed** | 17.0176 mV, met | 30.1576 mV, met | 17.1566 mV, met | schematic |
| summer | mult_current | at most 2 | 1.35767 mA, met | 1.45048 mA, met | 1.30098 mA, met | 1.19152 mA, met | 1.28236 mA, met | 1.12382 mA, met | 1.57618 mA, met | 1.66064 mA, met | 1.50193 mA, met | 1.9077 mA, met | 2.0305 mA, **missed** | 1.78542 mA, met | 1.17842 mA, met | 1.28314 mA, met | 1.09602 mA, met | schematic |
| summer | dr13_summer_bw_sch | at least 1.71 | 2.01419 GHz, met (row bound at ss_hot only) | 2.24118 GHz, met (row bound at ss_hot only) | 1.82987 GHz, met (row bound at ss_hot only) | 1.95011 GHz, met (row bound at ss_hot only) | 2.1564 GHz, met (row bound at ss_hot only) | 1.78197 GHz, met (row bound at ss_hot only) | 2.05759 GHz, met (row bound at ss_hot only) | 2.31386 GHz, met (row bound at ss_hot only) | 1.85065 GHz, met (row bound at ss_hot only) | 1.94253 GHz, met (row bound at ss_hot only) | 2.18226 GHz, met (row bound at ss_hot only) | 1.75486 GHz, met (row bound at ss_hot only) | 1.9797 GHz, met (row bound at ss_hot only) | 2.20962 GHz, met (row bound at ss_hot only) | 1.79653 GHz, met (row bound at ss_hot only) | schematic |
| summer | cursor_gain_15 | no row | 0.5438, no row | 0.50905, no row | 0.57136, no row | 0.51894, no row | 0.4831, no row | 0.54796, no row | 0.55859, no row | 0.52603, no row | 0.58427, no row | 0.54104, no row | 0.50851, no row | 0.5668, no row | 0.53212, no row | 0.49784, no row | 0.55956, no row | schematic |
| summer | sum_cm_all15_v | no row | 1.2591, no row | 1.267, no row | 1.2472, no row | 1.2707, no row | 1.2744, no row | 1.2663, no row | 1.2329, no row | 1.2493, no row | 1.2186, no row | 1.1406, no row | 1.1659, no row | 1.121, no row | 1.2675, no row | 1.2703, no row | 1.2653, no row | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| summer | exit 0, 9 s, 1ffe21b | exit 0, 6 s, 1ffe21b | exit 0, 9 s, 1ffe21b | exit 0, 8 s, 1ffe21b | exit 0, 7 s, 1ffe21b | exit 0, 8 s, 1ffe21b | exit 0, 9 s, 1ffe21b | exit 0, 9 s, 1ffe21b | exit 1, 9 s, 1ffe21b | exit 1, 8 s, 1ffe21b | exit 1, 7 s, 1ffe21b | exit 1, 9 s, 1ffe21b | exit 0, 8 s, 1ffe21b | exit 0, 7 s, 1ffe21b | exit 0, 8 s, 1ffe21b |

`summer_bw` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | 2.01419 | 2.24118 | 1.82987 |
| ss | 1.95011 | 2.1564 | 1.78197 |
| ff | 2.05759 | 2.31386 | 1.85065 |
| sf | 1.94253 | 2.18226 | 1.75486 |
| fs | 1.9797 | 2.20962 | 1.79653 |

`cursor_gain_15` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | 0.543804 | 0.509053 | 0.57136 |
| ss | 0.518943 | 0.483096 | 0.547963 |
| ff | 0.558592 | 0.526027 | 0.584267 |
| sf | 0.541035 | 0.508512 | 0.566799 |
| fs | 0.53212 | 0.497838 | 0.559562 |

## The lane

| bench | row | limit | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot | from |
|---|---|---|---|---|---|---|---|---|---|
| lane | prbs_tt | at most 0 | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | schematic |
| lane | prbs_tt_bits | at least 127 | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | schematic |
| lane | prbs | at most 0 | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | 0 bits, met | schematic |
| lane | prbs_bits | at least 127 | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | 128 bits, met | schematic |
| lane | eye_height | at least 120 | 184.882 mV, met | 247.783 mV, met | 177.462 mV, met | 240.516 mV, met | 262.864 mV, met | 173.015 mV, met | schematic |
| lane | eye_width | at least 0.55 | 0.952 UI, met | 0.936 UI, met | 0.976 UI, met | 0.964 UI, met | 0.976 UI, met | 0.964 UI, met | schematic |
| lane | energy | at most 55 | 38.8273 pJ/bit, met | 50.602 pJ/bit, met | 36.9205 pJ/bit, met | 52.7911 pJ/bit, met | 48.1746 pJ/bit, met | 45.9146 pJ/bit, met | schematic |
| lane | model_agreement | at most 20 | 4.31 %, met | 1.16 %, met | 3.76 %, met | 3.29 %, met | 3.46 %, met | 2.23 %, met | schematic |
| lane | dr2_vref_offset_lo | at least -25 | -18.15 mV, met | -14.07 mV, met | -14.94 mV, met | -10.01 mV, met | -15.7 mV, met | -6.23 mV, met | schematic |
| lane | dr2_vref_offset_hi | at most 25 | -18.15 mV, met | -14.07 mV, met | -14.94 mV, met | -10.01 mV, met | -15.7 mV, met | -6.23 mV, met | schematic |
| lane | dr14_eye_margin | at least 60 | 86.353 mV, met | 122.593 mV, met | 84.975 mV, met | 116.979 mV, met | 123.218 mV, met | 76.632 mV, met | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot |
|---|---|---|---|---|---|---|
| lane | exit 0, 779 s, 1ffe21b | exit 0, 933 s, 1ffe21b | exit 0, 705 s, 1ffe21b | exit 0, 867 s, 1ffe21b | exit 0, 923 s, 1ffe21b | exit 0, 735 s, 1ffe21b |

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
| cr_gain | 0.049448 | 0.004904 | 0.0992 |
| cr_hf_gain | 0.433677 | 0.0694837 | 0.16 |
| cr_out_cm_v | 1.37148 | 1.37148 | 1 |
| cr_phase_1g_deg | 93.5338 | 83.8339 | 0.896 |
| cr_phase_2g_deg | 84.1332 | 76.731 | 0.912 |
| cr_rc_2g_ps | 8.99031 | 0.765164 | 0.0851 |
| cr_rc_ps | 6.82534 | 0.779253 | 0.114 |
| cr_tau_ft3_ps | 24.8431 | 10.8589 | 0.437 |
| cr_tau_ps | 22.2681 | 8.94262 | 0.402 |
| f45 | 7.147229e+09 | 1.779735e+10 | 2.49 |
| f45_ft3 | 6.406407e+09 | 1.465662e+10 | 2.29 |

`fext` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| best_code | 6.518 | 15 | 2.3 |
| best_ft | 1 | 0 | 0 |
| fext_left_at_lag_pct | 22.12 | 71.2 | 3.22 |
| fext_left_pct | 48.24 | 81.42 | 1.69 |
| fext_peak_mv | 14.44 | 16.66 | 1.15 |
| fext_rms_mv | 3.274 | 3.611 | 1.1 |
| ft0_best_code | 3.685 | 15 | 4.07 |
| ft0_fext_left_at_lag_pct | 13.44 | 71.2 | 5.3 |
| ft0_fext_left_pct | 60.18 | 81.42 | 1.35 |
| ft0_tap_lag_ps | 54.6 | 63.73 | 1.17 |
| ft0_tap_reach | 3.135 | 0.263 | 0.0839 |
| ft1_best_code | 6.518 | 15 | 2.3 |
| ft1_fext_left_at_lag_pct | 22.12 | 82.19 | 3.72 |
| ft1_fext_left_pct | 48.24 | 85.51 | 1.77 |
| ft1_tap_lag_ps | 36.13 | 44.04 | 1.22 |
| ft1_tap_reach | 2.063 | 0.1721 | 0.0834 |
| ft2_best_code | 8.307 | 15 | 1.81 |
| ft2_fext_left_at_lag_pct | 45.58 | 87.38 | 1.92 |
| ft2_fext_left_pct | 52.49 | 88.58 | 1.69 |
| ft2_tap_lag_ps | 21.7 | 29.27 | 1.35 |
| ft2_tap_reach | 1.578 | 0.1315 | 0.0833 |
| ft3_best_code | 12.09 | 15 | 1.24 |
| ft3_fext_left_at_lag_pct | 49.25 | 91.46 | 1.86 |
| ft3_fext_left_pct | 52.44 | 91.93 | 1.75 |
| ft3_tap_lag_ps | 14.79 | 21.95 | 1.48 |
| ft3_tap_reach | 1.1 | 0.09177 | 0.0834 |
| tap_lag_ps | 36.13 | 63.73 | 1.76 |
| tap_reach | 2.063 | 0.263 | 0.127 |

`model` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| c_pulse_peak_mv | 279.3 | 282.8 | 1.01 |
| cancelled_eye_mv | 212.87 | 217.48 | 1.02 |
| cancelled_eye_width_ui | 0.970 | 0.990 | 1.02 |
| char_cpu_s | 300.8 | 327.68 | 1.09 |
| char_cpu_s_aperture | 12.13 | 13.12 | 1.08 |
| char_cpu_s_clk | 44.56 | 52.55 | 1.18 |
| char_cpu_s_dc | 20.26 | 20.63 | 1.02 |
| char_cpu_s_dly | 23.21 | 26.89 | 1.16 |
| char_cpu_s_gains | 16.52 | 14.96 | 0.906 |
| char_cpu_s_ladder | 3.45 | 3.14 | 0.91 |
| char_cpu_s_prbs | 58.25 | 61.81 | 1.06 |
| char_cpu_s_steps_a | 36.51 | 42.25 | 1.16 |
| char_cpu_s_steps_b | 17.09 | 17.23 | 1.01 |
| char_cpu_s_steps_c | 65.83 | 72.00 | 1.09 |
| char_cpu_s_vref | 2.99 | 3.10 | 1.04 |
| ckb_ps | 495.99 | 495.99 | 1 |
| clk_ps_cd0 | 1551.59 | 1551.59 | 1 |
| clk_ps_cd31 | 2552.08 | 2552.08 | 1 |
| dly_ps_ld0 | 358.5060 | 358.5060 | 1 |
| dly_ps_ld15 | 651.0100 | 651.0100 | 1 |
| fext_best_rms_code_l | 3 | 15 | 5 |
| fext_best_rms_code_r | 3 | 15 | 5 |
| fext_best_sampled_code_l | 8 | 15 | 1.88 |
| fext_best_sampled_code_r | 8 | 15 | 1.88 |
| fext_lag_ps_l | 55.0 | 30.0 | 0.545 |
| fext_lag_ps_l_ft0 | 55.0 | 65.0 | 1.18 |
| fext_lag_ps_l_ft1 | 35.0 | 45.0 | 1.29 |
| fext_lag_ps_l_ft2 | 20.0 | 30.0 | 1.5 |
| fext_lag_ps_l_ft3 | 15.0 | 20.0 | 1.33 |
| fext_lag_ps_r | 55.0 | 30.0 | 0.545 |
| fext_lag_ps_r_ft0 | 55.0 | 65.0 | 1.18 |
| fext_lag_ps_r_ft1 | 35.0 | 45.0 | 1.29 |
| fext_lag_ps_r_ft2 | 20.0 | 30.0 | 1.5 |
| fext_lag_ps_r_ft3 | 15.0 | 20.0 | 1.33 |
| fext_left_pct | 58.65 | 84.36 | 1.44 |
| fext_left_pct_l | 58.1 | 84.3 | 1.45 |
| fext_left_pct_l_ft0 | 58.1 | 75.0 | 1.29 |
| fext_left_pct_l_ft1 | 45.7 | 79.9 | 1.75 |
| fext_left_pct_l_ft2 | 51.5 | 84.3 | 1.64 |
| fext_left_pct_l_ft3 | 51.7 | 89.0 | 1.72 |
| fext_left_pct_r | 58.7 | 84.4 | 1.44 |
| fext_left_pct_r_ft0 | 58.7 | 75.3 | 1.28 |
| fext_left_pct_r_ft1 | 46.4 | 80.1 | 1.73 |
| fext_left_pct_r_ft2 | 51.7 | 84.4 | 1.63 |
| fext_left_pct_r_ft3 | 51.9 | 89.0 | 1.71 |
| fext_reach | 3.650 | 0.150 | 0.0411 |
| fext_reach_l | 3.650 | 0.150 | 0.0411 |
| fext_reach_l_ft0 | 3.650 | 0.306 | 0.0838 |
| fext_reach_l_ft1 | 2.387 | 0.198 | 0.0829 |
| fext_reach_l_ft2 | 1.797 | 0.150 | 0.0835 |
| fext_reach_l_ft3 | 1.243 | 0.103 | 0.0829 |
| fext_reach_r | 3.680 | 0.151 | 0.041 |
| fext_reach_r_ft0 | 3.680 | 0.308 | 0.0837 |
| fext_reach_r_ft1 | 2.396 | 0.200 | 0.0835 |
| fext_reach_r_ft2 | 1.807 | 0.151 | 0.0836 |
| fext_reach_r_ft3 | 1.256 | 0.105 | 0.0836 |
| fext_rms_mv_l | 3.220 | 3.569 | 1.11 |
| fext_rms_mv_r | 3.237 | 3.588 | 1.11 |
| fl_0_pulse_peak_mv | 42.66 | 4.147 | 0.0972 |
| fl_1_pulse_peak_mv | 27.91 | 2.684 | 0.0962 |
| fl_2_pulse_peak_mv | 21.01 | 2.034 | 0.0968 |
| fl_3_pulse_peak_mv | 14.53 | 1.4 | 0.0964 |
| fr_0_pulse_peak_mv | 43.35 | 4.207 | 0.097 |
| fr_1_pulse_peak_mv | 28.22 | 2.728 | 0.0967 |
| fr_2_pulse_peak_mv | 21.29 | 2.058 | 0.0967 |
| fr_3_pulse_peak_mv | 14.79 | 1.43 | 0.0967 |
| front_end_bias_mv | 0.3887 | 0.324 | 0.834 |
| front_end_fit_pct | 2.185 | 2.185 | 1 |
| front_end_peak_err_mv | 6.487 | 6.226 | 0.96 |
| front_end_signal_mv | 112.9 | 115.4 | 1.02 |
| ft | 0 | 2 | - |
| ladder_mv_t0 | 0.0000 | 0.0000 | - |
| ladder_mv_t31 | 357.2440 | 357.2440 | 1 |
| ld_ref | 7 | 7 | 1 |
| log10_ber | -290.51 | -422.09 | 1.45 |
| model_bits | 127 | 127 | 1 |
| model_margin_mv | 105.37 | 100.53 | 0.954 |
| p_pulse_peak_mv | 208.5 | 212.5 | 1.02 |
| quiet_eye_mv | 214.46 | 233.72 | 1.09 |
| quiet_eye_width_ui | 0.980 | 0.990 | 1.01 |
| slicer_aperture_ps | -41.3257 | -41.3257 | 1 |
| train_check_bits | 32768 | 32768 | 1 |
| train_check_errors | 0 | 0 | - |
| train_done | 1 | 1 | 1 |
| train_words | 226571 | 226569 | 1 |
| tx_delay_n_ps | 11.57 | 11.57 | 1 |
| tx_delay_v_ps | 192.08 | 192.08 | 1 |
| uncancelled_eye_mv | 199.46 | 211.34 | 1.06 |
| uncancelled_eye_width_ui | 0.980 | 0.970 | 0.99 |
| uncancelled_xtalk_eye_pct | 93.01 | 90.42 | 0.972 |
| victim_c | 13 | 13 | 1 |
| victim_cd | 21 | 21 | 1 |
| victim_fl | 8 | 15 | 1.88 |
| victim_fr | 8 | 15 | 1.88 |
| victim_ft | 0 | 2 | - |
| victim_ld | 3 | 11 | 3.67 |
| victim_p | -2 | -1 | 0.5 |
| victim_t | 9 | 10 | 1.11 |
| victim_vr | 7 | 7 | 1 |
| vref_mv_vr8 | 1428.75 | 1428.75 | 1 |
| words_run_skew0 | 226567 | 220427 | 0.973 |
| words_run_worst | 226571 | 226569 | 1 |
| worst_skew_ui | 0.6250 | 0.6875 | 1.1 |
| xl_pulse_peak_mv | -11.69 | -13.55 | 1.16 |
| xr_pulse_peak_mv | -11.78 | -13.66 | 1.16 |
| xtalk_eye_pct | 99.26 | 93.05 | 0.937 |
| y0_c_mv | -151.66 | -151.66 | 1 |
| y1_c_mv | 141.644 | 141.644 | 1 |

Row lines of the same runs, the tree:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 22.2681 ps, met | schematic |
| cr_diff | cr_tau_hi | at most 40 | 22.2681 ps, met | schematic |
| fext | ft0_tap_reach | no row | 3.135, no row | schematic |
| fext | ft0_tap_lag_ps | no row | 54.6, no row | schematic |
| fext | ft0_best_code | no row | 3.685, no row | schematic |
| fext | ft0_fext_left_pct | no row | 60.18, no row | schematic |
| fext | ft0_fext_left_at_lag_pct | no row | 13.44, no row | schematic |
| fext | ft1_tap_reach | no row | 2.063, no row | schematic |
| fext | ft1_tap_lag_ps | no row | 36.13, no row | schematic |
| fext | ft1_best_code | no row | 6.518, no row | schematic |
| fext | ft1_fext_left_pct | no row | 48.24, no row | schematic |
| fext | ft1_fext_left_at_lag_pct | no row | 22.12, no row | schematic |
| fext | ft2_tap_reach | no row | 1.578, no row | schematic |
| fext | ft2_tap_lag_ps | no row | 21.7, no row | schematic |
| fext | ft2_best_code | no row | 8.307, no row | schematic |
| fext | ft2_fext_left_pct | no row | 52.49, no row | schematic |
| fext | ft2_fext_left_at_lag_pct | no row | 45.58, no row | schematic |
| fext | ft3_tap_reach | no row | 1.1, no row | schematic |
| fext | ft3_tap_lag_ps | no row | 14.79, no row | schematic |
| fext | ft3_best_code | no row | 12.09, no row | schematic |
| fext | ft3_fext_left_pct | no row | 52.44, no row | schematic |
| fext | ft3_fext_left_at_lag_pct | no row | 49.25, no row | schematic |
| fext | best_ft | no row | 1, no row | schematic |
| fext | fext_peak_mv | no row | 14.44, no row | schematic |
| fext | fext_rms_mv | no row | 3.274, no row | schematic |
| fext | tap_reach | no row | 2.063, no row | schematic |
| fext | tap_lag_ps | no row | 36.13, no row | schematic |
| fext | best_code | no row | 6.518, no row | schematic |
| fext | fext_left_pct | no row | 48.24, no row | schematic |
| fext | fext_left_at_lag_pct | no row | 22.12, no row | schematic |
| model | xtalk_eye | at least 80 | 99.26 %, met | schematic |
| model | training | at most 262144 | 226571 words, met | schematic |
| model | ber_estimate | at most -12 | -290.51 log10, met | schematic |
| model | long_trace |  | not measured | - |
| model | dr23_tap_reach | at least 2 | 3.65 x, met | schematic |
| model | dr23_fext_left | at most 50 | 58.65 %, **missed** | schematic |
| model | model_front_end_fit | at most 10 | 2.185 %, met | schematic |

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| model | tt | rows not measured: long_trace — model tt: c_pulse_peak_mv=279.3, p_pulse_peak_mv=208.5, xl_pulse_peak_mv=-11.69, xr_pulse_peak_mv=-11.78, fl_0_pulse_peak_mv=42.66, fr_0_pulse_peak_mv=43.35, fl_1_pulse_peak_mv=27.91, fr_1_pulse_peak_mv=28.22, fl_2_pulse_peak_mv=21.01, fr_2_pulse_peak_mv=21.29, fl_3_pulse_peak_mv=14.53, fr_3_pulse_p |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | tt |
|---|---|
| cr_diff | exit 0, 2 s, 1ffe21b |
| fext | exit 0, 280 s, 1ffe21b |
| model | exit 1, 185 s, 1ffe21b |

and the copy:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 8.94262 ps, **missed** | schematic |
| cr_diff | cr_tau_hi | at most 40 | 8.94262 ps, met | schematic |
| fext | ft0_tap_reach | no row | 0.263, no row | schematic |
| fext | ft0_tap_lag_ps | no row | 63.73, no row | schematic |
| fext | ft0_best_code | no row | 15, no row | schematic |
| fext | ft0_fext_left_pct | no row | 81.42, no row | schematic |
| fext | ft0_fext_left_at_lag_pct | no row | 71.2, no row | schematic |
| fext | ft1_tap_reach | no row | 0.1721, no row | schematic |
| fext | ft1_tap_lag_ps | no row | 44.04, no row | schematic |
| fext | ft1_best_code | no row | 15, no row | schematic |
| fext | ft1_fext_left_pct | no row | 85.51, no row | schematic |
| fext | ft1_fext_left_at_lag_pct | no row | 82.19, no row | schematic |
| fext | ft2_tap_reach | no row | 0.1315, no row | schematic |
| fext | ft2_tap_lag_ps | no row | 29.27, no row | schematic |
| fext | ft2_best_code | no row | 15, no row | schematic |
| fext | ft2_fext_left_pct | no row | 88.58, no row | schematic |
| fext | ft2_fext_left_at_lag_pct | no row | 87.38, no row | schematic |
| fext | ft3_tap_reach | no row | 0.09177, no row | schematic |
| fext | ft3_tap_lag_ps | no row | 21.95, no row | schematic |
| fext | ft3_best_code | no row | 15, no row | schematic |
| fext | ft3_fext_left_pct | no row | 91.93, no row | schematic |
| fext | ft3_fext_left_at_lag_pct | no row | 91.46, no row | schematic |
| fext | best_ft | no row | 0, no row | schematic |
| fext | fext_peak_mv | no row | 16.66, no row | schematic |
| fext | fext_rms_mv | no row | 3.611, no row | schematic |
| fext | tap_reach | no row | 0.263, no row | schematic |
| fext | tap_lag_ps | no row | 63.73, no row | schematic |
| fext | best_code | no row | 15, no row | schematic |
| fext | fext_left_pct | no row | 81.42, no row | schematic |
| fext | fext_left_at_lag_pct | no row | 71.2, no row | schematic |
| model | xtalk_eye | at least 80 | 93.05 %, met | schematic |
| model | training | at most 262144 | 226569 words, met | schematic |
| model | ber_estimate | at most -12 | -422.09 log10, met | schematic |
| model | long_trace |  | not measured | - |
| model | dr23_tap_reach | at least 2 | 0.15 x, **missed** | schematic |
| model | dr23_fext_left | at most 50 | 84.36 %, **missed** | schematic |
| model | model_front_end_fit | at most 10 | 2.185 %, met | schematic |

Runs that failed (a failure, not a skipped run):

| bench | corner | what happened |
|---|---|---|
| model | tt | rows not measured: long_trace — model tt: c_pulse_peak_mv=282.8, p_pulse_peak_mv=212.5, xl_pulse_peak_mv=-13.55, xr_pulse_peak_mv=-13.66, fl_0_pulse_peak_mv=4.147, fr_0_pulse_peak_mv=4.207, fl_1_pulse_peak_mv=2.684, fr_1_pulse_peak_mv=2.728, fl_2_pulse_peak_mv=2.034, fr_2_pulse_peak_mv=2.058, fl_3_pulse_peak_mv=1.4, fr_3_pulse_pea |

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information
only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it).

| bench | tt |
|---|---|
| cr_diff | exit 1, 2 s, no git (a copy) |
| fext | exit 0, 305 s, no git (a copy) |
| model | exit 1, 199 s, no git (a copy) |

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
