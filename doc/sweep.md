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
| summer | summer_bw | at least 1.4 | 1.65223 GHz, met | 1.55883 GHz, met | 1.56173 GHz, met | 1.71805 GHz, met | 1.46755 GHz, met | 1.88864 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 18.0145 mV, met | 11.1125 mV, met | 18.3683 mV, met | 5.77785 mV, met | 9.55421 mV, met | 21.6158 mV, met | schematic |
| summer | cursor_gain_15 | no row | 0.48144, no row | 0.60856, no row | 0.42085, no row | 0.56956, no row | 0.60472, no row | 0.45172, no row | schematic |
| summer | sum_cm_all15_v | no row | 1.2752, no row | 1.413, no row | 1.2816, no row | 1.4169, no row | 1.4178, no row | 1.2762, no row | schematic |
| summer | sum_cm_all0_v | no row | 1.3005, no row | 1.4286, no row | 1.3009, no row | 1.4233, no row | 1.4271, no row | 1.3041, no row | schematic |
| summer | summer_supply_all15_ma | no row | 7.8797, no row | 8.5877, no row | 7.7992, no row | 8.3499, no row | 7.3802, no row | 9.1626, no row | schematic |
| mult | mult_monotonic | at most 0 | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | 0 steps, met | schematic |
| mult | mult_linearity | at most 5 | 0.082 %, met | 0.066 %, met | 0.063 %, met | 0.057 %, met | 0.051 %, met | 0.09 %, met | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information only).

| bench | s_sf_hot | s_sf_cold | s_fs_hot | s_fs_cold | s_ss_cold | s_ff_hot |
|---|---|---|---|---|---|---|
| summer | exit 0, 7 s | exit 0, 11 s | exit 0, 8 s | exit 0, 10 s | exit 0, 7 s | exit 0, 5 s |
| mult | exit 0, 55 s | exit 0, 151 s | exit 0, 29 s | exit 0, 58 s | exit 0, 61 s | exit 0, 32 s |

## The summer at hot, low supply: MOS corner against passives

125 C and 1.71 V at every corner below; `h_M_R` is MOS corner M with resistors and capacitors R
(typ: typical). Below the tables, the same figures as a matrix.

| bench | row | limit | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high | from |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| summer | summer_bw | at least 1.4 | 1.64908 GHz, met | 1.76254 GHz, met | 1.54812 GHz, met | 1.54027 GHz, met | 1.63578 GHz, met | 1.45384 GHz, met | 1.75623 GHz, met | 1.88864 GHz, met | 1.64021 GHz, met | 1.65223 GHz, met | 1.7528 GHz, met | 1.56064 GHz, met | 1.56173 GHz, met | 1.69027 GHz, met | 1.44924 GHz, met | schematic |
| summer | dr1_sum_cm | at most 50 | 18.0895 mV, met | 28.5458 mV, met | 11.8798 mV, met | 23.7789 mV, met | 35.3267 mV, met | 16.9202 mV, met | 11.921 mV, met | 21.6158 mV, met | 10.4708 mV, met | 18.0145 mV, met | 26.4409 mV, met | 13.1834 mV, met | 18.3683 mV, met | 31.4098 mV, met | 10.0792 mV, met | schematic |
| summer | cursor_gain_15 | no row | 0.46127, no row | 0.43515, no row | 0.48294, no row | 0.43786, no row | 0.41064, no row | 0.46074, no row | 0.47559, no row | 0.45172, no row | 0.49497, no row | 0.48144, no row | 0.45415, no row | 0.50422, no row | 0.42085, no row | 0.40019, no row | 0.43672, no row | schematic |
| summer | sum_cm_all15_v | no row | 1.2786, no row | 1.2812, no row | 1.2769, no row | 1.2828, no row | 1.2855, no row | 1.2809, no row | 1.2737, no row | 1.2762, no row | 1.272, no row | 1.2752, no row | 1.2778, no row | 1.2729, no row | 1.2816, no row | 1.2869, no row | 1.2784, no row | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information only).

| bench | h_tt_typ | h_tt_low | h_tt_high | h_ss_typ | h_ss_low | h_ss_high | h_ff_typ | h_ff_low | h_ff_high | h_sf_typ | h_sf_low | h_sf_high | h_fs_typ | h_fs_low | h_fs_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| summer | exit 0, 5 s | exit 0, 5 s | exit 0, 6 s | exit 0, 4 s | exit 0, 5 s | exit 0, 5 s | exit 0, 5 s | exit 0, 6 s | exit 0, 5 s | exit 0, 4 s | exit 0, 5 s | exit 0, 5 s | exit 0, 5 s | exit 0, 4 s | exit 0, 5 s |

`summer_bw` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | 1.64908 | 1.76254 | 1.54812 |
| ss | 1.54027 | 1.63578 | 1.45384 |
| ff | 1.75623 | 1.88864 | 1.64021 |
| sf | 1.65223 | 1.7528 | 1.56064 |
| fs | 1.56173 | 1.69027 | 1.44924 |

`cursor_gain_15` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):

| MOS | typ | low | high |
|---|---|---|---|
| tt | 0.461268 | 0.435147 | 0.482937 |
| ss | 0.437857 | 0.410638 | 0.460743 |
| ff | 0.475594 | 0.451717 | 0.494971 |
| sf | 0.481443 | 0.454149 | 0.50422 |
| fs | 0.420852 | 0.40019 | 0.43672 |

## The lane

Not made (LANE=0): the `lane` bench at s_sf_hot, s_sf_cold, s_fs_hot, s_fs_cold, s_ss_cold, s_ff_hot.

## The CR slip (DR9): the cr_diff series capacitors ten times too small

A scratch copy of the tree (`build/sweep/crslip/tree`) with each MIM of `cells/cr_diff.spice`
at w/sqrt(10) by l/sqrt(10) (its diff against the tree is below); the benches at `tt`.

```
17,18c17,18
< XCp inp outp sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
< XCn inn outn sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
---
> XCp inp outp sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
> XCn inn outn sky130_fd_pr__cap_mim_m3_1 w=1.455 l=1.455
```

`cr_diff` at `tt`, the tree against the copy (figures as the bench prints them):

| figure | tree | CR capacitors / 10 | ratio |
|---|---|---|---|
| cr_gain | 0.158369 | 0.0187146 | 0.118 |
| cr_hf_gain | 0.832263 | 0.349212 | 0.42 |
| cr_out_cm_v | 1.37148 | 1.37148 | 1 |
| cr_rc_ps | 27.6284 | 3.15443 | 0.114 |
| cr_tau_ps | 28.8863 | 6.2141 | 0.215 |
| f45 | 5.509706e+09 | 2.561191e+10 | 4.65 |

Not made: the `fext` bench on the copy; this tree's configuration has no `fext` bench.

Not made: the `model` bench on the copy; this tree's configuration has no `model` bench yet.

Row lines of the same runs, the tree:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 28.8863 ps, met | schematic |
| cr_diff | cr_tau_hi | at most 40 | 28.8863 ps, met | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information only).

| bench | tt |
|---|---|
| cr_diff | exit 0, 2 s |

and the copy:

| bench | row | limit | tt | from |
|---|---|---|---|---|
| cr_diff | cr_tau_lo | at least 20 | 6.2141 ps, **missed** | schematic |
| cr_diff | cr_tau_hi | at most 40 | 6.2141 ps, met | schematic |

Every run gave its figures.

Runs: bench, corner, exit status of `signoff sim` (1 when a row is missed), wall seconds (information only).

| bench | tt |
|---|---|
| cr_diff | exit 1, 2 s |

## Findings

Written by hand from the runs above (2026-12-20, this tree before the afternoon's merge); kept by
`benches/sweep.sh` when it rewrites the tables. Figures are schematic figures from the runs named.

- The summer and its multipliers hold every row at the six sweep corners: monotonic, linearity
  error <= 0.09%, sum CM within 22 mV of vcms (DR1), bandwidth >= 1.468 GHz (`summer/s_ss_cold`).
- DR22's schematic target (>= 1.71 GHz before extraction, so that >= 1.4 GHz holds once drawn) is not
  reached at four of the six: 1.468 (`s_ss_cold`), 1.559 (`s_sf_cold`), 1.562 (`s_fs_hot`) and
  1.652 GHz (`s_sf_hot`), as at ss_hot (1.45 GHz) and `x_ss_cold` (1.473 GHz, doc/crossed.md). The
  skewed corners at typical resistors lose 0.13 GHz against tt (1.69 GHz): the summer is to be
  judged at the slow corner cold as well as hot, and at fs hot.
- The cursor gain at +15 is lowest at the hot low-supply corners: 0.421 at `s_fs_hot`, 0.452 at
  `s_ff_hot`, 0.481 at `s_sf_hot`, against 0.46 at ss_hot and 0.54 at tt. The hot matrix above
  (summer alone, 125 C, 1.71 V) separates the causes. Passives: low resistors cost 5-6% of gain and
  high ones add 4-5% (fs: -4.9%, +3.8%) (with gm.Rdeg near 1, RL/(Rdeg + 1/gm) falls with R), while the bandwidth moves
  the other way by 6-8%. MOS: the PMOS sets the gain more than the NMOS does: fs (slow PMOS) is
  lowest and sf highest, 0.421 against 0.481 at typical passives; a fast NMOS lowers it a little
  (fs below ss, ff below sf), which suggests that the load's PMOS (bleeds, CMFB) rather than the
  input pairs' gm sets it; no run here has separated the bleed from the CMFB. Two legal corners fall
  below ss_hot on both counts: `h_fs_low` (gain 0.400, the lowest of every run) and `h_fs_high`
  (1.449 GHz, the lowest bandwidth of every run, with a gain of 0.437 against ss_hot's 0.461). The
  summing-node eye scales with this gain, so the lane's smallest eye may be at fs hot rather than at
  ss_hot: the lane runs at fs hot are the sweep runs that matter most once the model trains codes
  there, and the summer's bandwidth row wants fs hot with high passives among its corners.
- The lane was not run at the sweep corners: it needs the codes that the logic trains on the model at
  each corner, and neither the model nor the logic is on this tree (`benches/lane_codes.txt` holds
  hand-chosen codes for the three locked corners only). `make sweep` runs it (LANE=1, the default);
  this record was made with LANE=0.
- The CR slip (DR9) at tt: the capacitors at a tenth of their area give 0.114 of the in-band R*C
  (3.15 against 27.6 ps), 0.118 of the gain at 1 GHz (0.0187 against 0.158) and a time constant of
  6.2 ps (28.9 ps on the tree): `cr_diff`'s own row `cr_tau_lo` (>= 20 ps) catches it. The FEXT
  tap's full scale falls with the gain at 1 GHz, ~8.5x; from DR23's goal of ~2x the channel's FEXT
  it would end well under it, so on the model the tap is expected to saturate and `fext_reach` to
  flag. That expectation is not a run: the `model` bench is not on this tree yet.
