# The mixed-lot lane (DR15, DR20): TX and RX dies at opposite resistor limits

Written by `benches/mixed_lots.sh` (`make mixed_lots`) from the runs it made; regenerate it, do not
edit it. Transistor lane on the schematics (ngspice, the kit's models), one sample, no mismatch;
the runs are kept in `build/mixed_lots/`; the table of each case names the tree it was made on.
The driver's output resistance below is from the last tx_rout runs, on eec59e7.

## How the mixed lot is made

One netlist takes one resistor corner, so each case runs at a corner of `benches/corners.toml`
that puts the RX die at one limit (tt MOS, 1.8 V, 27 C; sky130 moves resistors and capacitors
together): `lot_rx_low` (res and cap low) and `lot_rx_high` (high). The TX die's SST driver,
unchanged, is taken to the other limit by bench-side res_high_po resistors in
`benches/mixed_lots/tx_high.spice` (a series trim at its output, sized at the low corner) and
`tx_low.spice` (a second sst_drv behind a series trim in parallel, sized at the high corner); the
neighbours' 50 ohm bench drivers are scaled like the driver's pull-down (`tx_nb_ohm`). The model's
characterisation and the lane bench take the same TX die through one hook
(`benches/mixed_lots/tx_die_hook.patch`, applied to a scratch copy: `GWAFIR_TX_DIE`), so the
logic trains on the model of the same mixed lot that the transistor lane then runs.

The driver's output resistance by DC (`tx_rout`, ohm; pull-down at 0.6-0.9 V, pull-up at
VDD-0.9 to VDD-0.6 V; schematic). The pull-down sets the pad's '0' level and so the mid-level;
the trim matches it, and the pull-up follows within the figures shown:

| driver | at corner | pull-down | pull-up | target (sst_drv at) | target pull-down | target pull-up |
|---|---|---|---|---|---|---|
| tx_high.spice (txhi_rxlo) | lot_rx_low | 56.57 | 57.62 | lot_rx_high | 56.54 | 55.05 |
| tx_low.spice (txlo_rxhi) | lot_rx_high | 43.05 | 42.03 | lot_rx_low | 42.99 | 44.66 |
| sst_drv (typical) | tt | 49.95 | 49.96 | - | - | - |

## The lane on the codes trained for each case

Each case is the project's `lane` bench at its corner: the model steps characterise the blocks
with that TX die, the logic trains on the model, and PRBS7 runs on the transistor lane on the
trained codes at the model's worst neighbour skew (both neighbours switching; bits compared at the
demux outputs; the eye over one whole PRBS7 period at the summing node).

| figure | txhi_rxlo | txlo_rxhi |
|---|---|---|
| corner | lot_rx_low | lot_rx_high |
| TX die | tx_high.spice | tx_low.spice |
| tree (commit; +changes: cells/ or benches/ differed) | eec59e7 | eec59e7 |
| run (exit of signoff sim, wall s) | exit 0, 598 s | exit 0, 644 s |
| bits_compared | 128 | 128 |
| bit_errors | 0 | 0 |
| eye_height_mv | 174.370 | 226.035 |
| eye_width_ui | 0.9920 | 0.9480 |
| eye_margin_mv | 83.726 | 101.005 |
| margin_one_mv | 86.526 | 101.005 |
| margin_zero_mv | 83.726 | 110.122 |
| pad_lo_v | 1.04107 | 0.79794 |
| pad_hi_v | 1.92447 | 1.97011 |
| pad_mid_v | 1.48005 | 1.37636 |
| vref_v | 1.47432 | 1.37320 |
| vref_offset_mv | -5.73 | -3.16 |
| sum_cm_v | 1.34372 | 1.34793 |
| model_eye_mv | 180.45 | 216.88 |
| model_eye_error_pct | 3.49 | 4.05 |
| energy_pj_per_bit | 51.1951 | 47.8085 |
| skew_l_ui | 0.6875 | 0.6875 |
| skew_r_ui | 0.6875 | 0.6875 |
| trained vr | 12 | 3 |
| trained es | 0 | 0 |
| trained c | 14 | 14 |
| trained p | -1 | -2 |
| trained fl | 15 | 4 |
| trained fr | 15 | 4 |
| trained ld | 7 | 13 |
| trained cd | 10 | 17 |
| trained t | 7 | 10 |

What a fixed vr = 8 would leave, and what the trained vr leaves, from the model's characterisation
of the same case (DC, schematic: `pad_lo_mv`, `pad_hi_mv` and the loaded divider's `vref_mv` of
its params.txt; offset = vref - (pad_lo + pad_hi) / 2, mV). The lane's `vref_offset_mv` above is
the same offset measured on the running lane (`build/tools/levels`: pad_hi_v and pad_lo_v are the
pad's extremes over 127 UI, pad_mid_v its mean less (max - min)/254, the loaded mid-level):

| case | pad_lo_mv | pad_hi_mv | mid-level | vref at vr = 8 | offset at vr = 8 | trained vr | vref at it | offset at it |
|---|---|---|---|---|---|---|---|---|
| txhi_rxlo | 1164.9 | 1800.0 | 1482.4 | 1428.8 | -53.7 | 12 | 1473.8 | -8.7 |
| txlo_rxhi | 961.0 | 1800.0 | 1380.5 | 1428.8 | +48.2 | 3 | 1372.5 | -8.0 |

Row lines that `signoff sim` printed for each run (the lane's rows, judged at these corners
although the specification binds them at its own corners):

`txhi_rxlo`:

```
lane lot_rx_low: bits_compared=128, bit_errors=0, prbs_lag=10, eye_height_mv=174.37, eye_width_ui=0.992, eye_phase_ps=264, eye_lag_bits=19, eye_margin_mv=83.726
row prbs_tt, met on the schematic: 0 bits (at most 0) at lot_rx_low
row prbs_tt_bits, met on the schematic: 128 bits (at least 127) at lot_rx_low
row prbs, met on the schematic: 0 bits (at most 0) at lot_rx_low
row prbs_bits, met on the schematic: 128 bits (at least 127) at lot_rx_low
row eye_height, met on the schematic: 174.37 mV (at least 120) at lot_rx_low
row eye_width, met on the schematic: 0.992 UI (at least 0.55) at lot_rx_low
row energy, met on the schematic: 51.1951 pJ/bit (at most 55) at lot_rx_low
row model_agreement, met on the schematic: 3.49 % (at most 20) at lot_rx_low
row dr2_vref_offset_lo, met on the schematic: -5.73 mV (at least -25) at lot_rx_low
row dr2_vref_offset_hi, met on the schematic: -5.73 mV (at most 25) at lot_rx_low
row dr14_eye_margin, met on the schematic: 83.726 mV (at least 60) at lot_rx_low
```

`txlo_rxhi`:

```
lane lot_rx_high: bits_compared=128, bit_errors=0, prbs_lag=9, eye_height_mv=226.03, eye_width_ui=0.948, eye_phase_ps=286, eye_lag_bits=19, eye_margin_mv=101, m
row prbs_tt, met on the schematic: 0 bits (at most 0) at lot_rx_high
row prbs_tt_bits, met on the schematic: 128 bits (at least 127) at lot_rx_high
row prbs, met on the schematic: 0 bits (at most 0) at lot_rx_high
row prbs_bits, met on the schematic: 128 bits (at least 127) at lot_rx_high
row eye_height, met on the schematic: 226.035 mV (at least 120) at lot_rx_high
row eye_width, met on the schematic: 0.948 UI (at least 0.55) at lot_rx_high
row energy, met on the schematic: 47.8085 pJ/bit (at most 55) at lot_rx_high
row model_agreement, met on the schematic: 4.05 % (at most 20) at lot_rx_high
row dr2_vref_offset_lo, met on the schematic: -3.16 mV (at least -25) at lot_rx_high
row dr2_vref_offset_hi, met on the schematic: -3.16 mV (at most 25) at lot_rx_high
row dr14_eye_margin, met on the schematic: 101.005 mV (at least 60) at lot_rx_high
```

## Findings

Written by hand from the runs above (2026-12-20); kept by `benches/mixed_lots.sh` when it rewrites
the tables. Every figure is a schematic figure (ngspice, the kit's models) from the run named, one
sample, no mismatch. The cells of both runs are those of commit 84a1382 (no cell differs on the
tree of either run); `txhi_rxlo` ran on 84a1382 with the mixed-lot bench files not yet committed
(the same `tx_high.spice` as committed after), `txlo_rxhi` on 0b11b56.

- Both cases are error-free: 0 errors in 128 bits compared at the demux (PRBS7, 2 Gb/s, both
  neighbours switching at the model's worst skew, 0.6875 UI). Eye at the summing node over 127
  bits: 169.8 mV and 0.968 UI with the TX die high and the RX die low (`lane/lot_rx_low`), 226.5 mV
  and 0.988 UI the other way (`lane/lot_rx_high`); margin about the data slicers' threshold at their
  sampling phase (DR14) 82.3 and 102.4 mV. Every lane row that `signoff sim` judged at these corners
  is met (they bind at tt, ss_hot and ff_cold; here they are shown, not signed off).
- vref (DR2, DR15): the logic trained vr = 11 (TX high / RX low) and vr = 3 (TX low / RX high). The
  lane then measures vref 17.2 mV and 3.4 mV below the pad's loaded mid-level, within +-25 mV. A
  fixed vr = 8 would leave -53.7 and +48.2 mV (the same runs' characterisation, DC), twice the
  budget: the trim is needed and does its work. DR15's -71 / +61 mV were taken with the resistors'
  whole spread; these corners are the kit's resistor sections at tt MOS and 27 C, where the driver
  moves 43.0 to 56.5 ohm (pull-down; 49.95 ohm typical), so the lane here sees about 75-80% of
  DR15's mismatch, not all of it.
- The TX-high case keeps 17.2 mV of vref error: vr = 12 or 13 would leave -8.7 or +2.6 mV (DC
  table). The offset loop stopped two codes short; its error slicer runs untrimmed with the model's
  fixed-seed offsets (sigma 8 mV), which the es test cancels only as far as `dr20_es_residual`
  says. This run alone does not tell the loop's dead band from the slicer's residue.
- es: the trained codes leave es = 0 in both cases (es reverses the error slicer's inputs during
  the '0' tests of the offset loop, DR20; the loop's result is vr).
- The summing node's offset: with vr = 8 and the cursor at +15, (y0 + y1)/2 is +13.5 mV (TX high /
  RX low) and -19.2 mV (TX low / RX high) in the characterisation (DC). After training, the
  pad-to-summing-node gain (0.334 and 0.356 from the same DC levels) times the lane's vref offset
  gives about +5.7 and +1.2 mV: an estimate from two figures, not a measured level.
- The model agrees with the transistor lane on the eye height within 1.0% and 4.1%
  (`model_eye_error_pct`); its estimated log10 error rates are -158.6 and -363.6 (2 mV rms noise,
  8 ps rms jitter, an estimate).
- How far the TX die is its other limit: the pull-down leg, which sets the '0' level and so the
  mid-level, is matched within 0.06 ohm; the pull-up leg is 2.6 ohm high (TX high) and 2.6 ohm low
  (TX low), because the PMOS share of the real leg does not follow the resistor corner while a
  series or parallel trim moves both legs alike. The TX-low die is two drivers in parallel, so its
  output carries a second driver's capacitance behind its series trim (about 120 ohm at the high
  limit, sized from the DC figures), and the second driver's input takes a branch of about 115 ohm
  (estimated from the kit's head and sheet figures, not measured; without it the lane bench's TX delay deck stopped: "timestep too small" at the
  clock driver's input). The neighbours' bench drivers are scaled plain resistors (56.6 / 43.0 ohm),
  like the 50 ohm they stand for.
- Not run: a fixed vr = 8 transient (the -53.7 / +48.2 mV are from the characterisation's DC
  levels); mismatch samples; any MOS corner but tt; supplies and temperatures but 1.8 V and 27 C.
