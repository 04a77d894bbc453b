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
  `s_ff_hot`, 0.481 at `s_sf_hot`, against 0.46 at ss_hot and 0.54 at tt; 0.411 at `x_ss_rclo`
  (doc/crossed.md, run `summer/x_ss_rclo`). The pairs point at two causes, not yet separated by a
  run: slow PMOS lower it (fs against sf hot, same resistors: 0.421 against 0.481), and so do low
  resistors (`x_ss_rclo` against ss_hot: 0.411 against 0.46; with gm.Rdeg near 1, RL/(Rdeg + 1/gm)
  falls with R). The summing-node eye scales with this gain, so the lane's smallest eye may be at
  `x_ss_rclo` or `s_fs_hot`, not at ss_hot: the lane runs at those corners are the sweep runs that
  matter most once the model trains codes there.
- The lane was not run at the sweep corners: it needs the codes that the logic trains on the model at
  each corner, and neither the model nor the logic is on this tree (`benches/lane_codes.txt` holds
  hand-chosen codes for the three locked corners only). `make sweep` runs it (LANE=1, the default);
  this record was made with LANE=0.
- The CR slip (DR9) at tt: the capacitors at a tenth of their area give 0.114 of the in-band R*C
  (3.15 against 27.6 ps), 0.118 of the gain at 1 GHz (0.0187 against 0.158) and a time constant of
  6.2 ps (28.9 ps on the tree): `cr_diff`'s own row `cr_tau_lo` (>= 20 ps) catches it. The gain
  at 1 GHz falls ~8.5x, so the FEXT tap's full scale falls from ~2x the channel's FEXT (DR23's goal)
  to well under it; on the model the tap would saturate and `fext_reach` would flag. Not run: the
  `model` bench, which this tree does not have yet.
