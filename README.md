# gwafir

gwafir is a receive-side continuous-time FIR (CT-FIR) crosstalk canceller for a 2 Gb/s-per-lane
single-ended die-to-die link between chiplets on an organic package, in SKY130 at 1.8 V ±5% over
−40 to 125 °C. The lane has a forwarded 1 GHz clock and samples at half rate. Four signed
multipliers share one resistive summing node: the cursor, a post-cursor tap behind a one-UI CML
delay line, and left and right far-end-crosstalk (FEXT) taps. The FEXT taps are fed from the
neighbouring lanes through CR differentiators, because microstrip FEXT is the derivative of the
aggressor's edge, and then through a two-stage degenerated CML gain stage (`fext_amp`) that gives
the tap its reach. The multipliers port the low-voltage signed CT-FIR multiplier of "A Low Voltage
CMOS Multiplier for High Frequency Equalization" (Abbott, Plett and Rogers, sect. II–III) from
1.2 V 0.13 µm CMOS. Each is four binary-weighted degenerated cascode stages under a 5-bit
sign-magnitude word, with a swap switch for the sign. A controller in SystemVerilog
(`gwafir_ctrl`, 16 lanes at 125 MHz) trains every code of the bundle on PRBS7 from the far die.

**Status.** The lane trains itself and runs on its trained codes. At each corner the `model` bench
characterises the block schematics in ngspice, and the Verilated `gwafir_ctrl` trains a 16-lane
bit-by-bit model built from them, each lane with its own summing-node offset drawn (DR30, at the
row's budget of 2.5 mV sigma): DONE at tt, ss_hot and ff_cold in 200,658–226,572 words of the
262,144 allowed. The `lane` bench then carries PRBS7 through the driver, the coupled 25 mm channel
and the pads into the whole receive lane as transistors (schematics; the kit's standard cells of the demux
and the clock buffer from their own layouts, extracted), on the victim's trained codes at the
model's worst neighbour skew. It is error-free at all three corners (128 bits compared at
each; a short run proves no low error rate), and after those bits it steps the codes while the data
flows (the cursor one code, 7 -> 8, a FEXT tap +15 -> 0; DR29): no decision goes wrong (56 bits in
the steps' windows at each corner). All figures below are from the CI run of commit 9c36ede unless
a row says otherwise. Since the review after the logic and the model:

- **fs hot** (DR28): the multipliers' bleeds are degenerated and mirrored from a whole replica unit,
  so the bleed's share of a unit's current stays at 0.75–0.78 at every corner (0.93 at fs hot
  before, which cut the cascodes off on the negative peaks); the lane at fs hot on its own trained
  codes meets every lane row, and `make sweep` on the present cells (c71809b, `doc/sweep.md`, schematic) met
  every lane, summer and multiplier row at all six sweep corners (at fs hot eye 177.8 mV, margin
  82.6 mV, 0 errors in the code steps; 117.5 / 52.9 mV before). The summing node's DC
  budget is in the datasheet, its derivation in `cells/summer.spice`; its rule, a standing current twice the peak at −3σ,
  cannot hold at all codes +15 in this common-mode scheme (`dr28_standing_current`);
- **code steps** (DR29): `mult_bit` orders each stage's switches by two RC delays (bleeds before
  cascodes on, cascodes before bleeds off, a carry's new stage on before the old ones off); before
  it the 7 -> 8 step cost a bit at ss_hot;
- **the summing node's offset** (DR30): the mult bench prints it, and its row (mean ± 3σ within
  ±7.5 mV over 20 samples at tt) is **missed**: −28.5 / +32.7 mV (σ 10.2 mV, from 14.5 before RL
  took a larger area); the units' input devices are what is left (`dr30_sum_offset`);
- **each multiplier's current** at code 15, as it adds to the supply: 1.46 / 1.18 / 1.83 mA at tt /
  ss_hot / ff_cold, within 2 mA (row `mult_current`);
- **the kit's standard cells as laid out**: the demux and the clock buffer (clk_buf's dividers)
  are kit cells, and every bench now simulates them from the cells' own layouts, extracted
  (capacitance only: junction areas and the cells' wiring), which `signoff extract` writes (`make
  kitcells`) and the two blocks' schematic lists carry, because signoff gives a block's kit cells
  their plain netlists even with `parasitics = "c"` (`kit_cells_parasitics`, a tool item). The
  demux takes its ckbi samples into its cki chains through latches and loads a word register of
  plain flops on three clock gates, so that no path is a half cycle from flop to flop or carries a
  select fanned out to twelve cells; clk_buf's ÷4 and ÷8 are twisted rings of flops. The
  `demux_path` bench drives the demux through the lane's clock path and slicers: 0 of 128 bits
  wrong at each corner, and at the four crossed corners (`signoff sim` by hand on the cells of
  9c36ede; schematic);
- **The reach flag** (`fext_reach`) rises on the characterised tt responses with the coupling at
  twice the taps' reach: the probe walks cd to both ends of the open run and tests the taps there,
  one group at a time. The logic bench's `reach_real` raises it at 9 of 16 skews, 0.625 and 0.75
  UI among them (the 7 others are listed misses), and `within_real` (0.9 of the reach) never does
  (model around the Verilated RTL, CI run of 7620116);
- **CI's time** (DR27) is within its budget: `.ci/run` on a clean clone of 571915d took 24.9
  minutes and 154.0 CPU-minutes on an AMD EPYC 8-core machine (load 8.1 mean), against 30 and 200
  (46c788e, the reach probe with the logic's C++ at -Os: 29.1 and 188.9); the lane bench's chain
  at ff_cold, 21.9 minutes (25.4), is over its 20 (`ci_lane_chain`; the datasheet, *CI's time*).

Still open, each in `signoff/pending`: the flow (the logic's stock OpenROAD flow script, `flow/`, is
not built, so the slack and routing rows are unmeasured); the drawn summer (no layout or extraction
yet: the rows that ask for the summer extracted are met on its schematic only); the canceller at
the corners (DR23: at the trained trim 57.2% of the FEXT's rms is left at tt and 54.3% at ss_hot
against 50%; cr_diff's time constant is 17.2 ps at ff_cold
against 20; the planned mend is the victim path given the FEXT path's latency, DR25); the reach
flag (on the characterised tt responses at twice the reach it stays down at 7 of 16 skews, and
it rises falsely at one skew on the characterised ff_cold responses; DR26); the driver's edge at ss_hot (`tx_edge`, 85.1 ps against 80); the stretch row
on 50 mm traces; the lane bench's chain in CI (`ci_lane_chain`); signoff's kit cells without their
parasitics (`kit_cells_parasitics`, a tool item); and several block budgets. The training's end is a draw, not a point
(`doc/training_spread.md`, on earlier cells). Of the planted faults, `mult_msb7`, `ladder_crossed`
and `lms_sign_post` are caught; the fourth, a missing contact on the summer's load, comes with the
layout. The CI verdict on a clean clone is stated under Sign-off.

## Block diagram

```
 TX (bench)               package: 25 mm coupled microstrip, RLGC (channel/)          RX lane (cells/lane.spice)
 PRBS7 -[sst_drv]--+==================================+-- pad_v  -[rx_term]
 neighbour L 50 ohm+== coupled: FEXT ~10% of swing ===+-- pad_l  -[rx_term]
 neighbour R 50 ohm+==================================+-- pad_r  -[rx_term]
 1 GHz -[sst_drv]--+========= clock, matched ========+-- pad_ck -[rx_term]
                                                  [vref_gen, trim code vr]  [bias_gen]: vbn vcas vcm vcms
 pad_v  -[rx_in]-+---------------------------------------[mult c ]-+
                 +-[dly_line 1 UI, load code ld]----------[mult p ]-+ summing node sump/sumn
 pad_l  -[rx_in]---[cr_diff]-[fext_amp, 2 stages]---------[mult fl]-+ (summer: RL, two-way CMFB to vcms)
 pad_r  -[rx_in]---[cr_diff]-[fext_amp, 2 stages]---------[mult fr]-+
                                                                    |-[slicer even,  ck ]--+
                                                                    |-[slicer odd,   ckb]--+-[demux 1:8]- w[7:0], e[3:0] @ 250 MHz
                                                                    |-[slicer error, ck, es]+
                                                                        ^ threshold [ladder, code t]; es reverses the
                                                                          error slicer's inputs (the '0' test)
 pad_ck -[clk_rx, self-referenced]-[clk_dly, 5-bit code cd]-[clk_buf]- ck/ckb 1 GHz, ck500, ck250, ck125

 gwafir_ctrl (rtl/, SystemVerilog, ck125 = 125 MHz, 16 lanes): 8:16 demux, PRBS7 generator and checker,
   SS-LMS on c, p, fl, fr; level and offset loops (t, vr with es); delay search (cd, ld); sequencer;
   registers.  w, e in  ->  c p fl fr ld t vr es (per lane), cd (shared), flags out
```

The neighbours' input stages sit on their own supply (`vdd_nb`, not counted in this lane's
energy); the two FEXT paths (`cr_diff` and `fext_amp`) are this lane's, on `vdd_rx`.

## Results

Every figure below is from the CI run of commit 9c36ede (`.ci/run` on a clean clone with nothing
beside it, 8 cores: `signoff run signoff/gwafir.toml` at tt, ss_hot and ff_cold), **schematic**
(ngspice 45 on the kit's models, estimated wire loads, the kit's standard cells in the demux and
clk_buf from their own layouts, extracted) or **model** (the bit-by-bit C++ model around the
Verilated logic, characterised at the same corner). No figure is from an extracted layout of the
project's own blocks: there is none yet. The lane is one transient of 116 ns a corner: 76 ns of
PRBS7 (128 bits compared at the demux outputs after settling, 127 in the eye), then 40 ns of code
steps with the PRBS running on (56 bits compared in their windows), with both neighbours switching
at the model's worst skew, on the codes (the FEXT trim ft among them) trained on the model. A short
transient proves no low error rate.

| row (figure) | limit | tt | ss_hot | ff_cold | run | from |
|---|---|---|---|---|---|---|
| prbs_tt, prbs: bit errors / bits compared | 0 / ≥ 127 | 0 / 128 | 0 / 128 | 0 / 128 | lane | schematic (the kit cells as laid out), trained codes |
| eye_height (summing node, neighbours switching) | ≥ 120 mV, summer extracted | 205.7 mV | 185.4 mV | 220.1 mV | lane | schematic (not extracted) |
| eye_width | ≥ 0.55 UI, summer extracted | 0.956 UI | 0.960 UI | 0.988 UI | lane | schematic (not extracted) |
| energy (driver + receiver + clock path) | ≤ 55 pJ/bit at tt | 45.22 pJ/bit (ft 0) | 37.57 (not bound) | 57.56 (not bound) | lane | schematic |
| model_agreement (model_eye_error_pct) | ≤ 20% | 3.71% | 1.44% | 3.46% | lane | model against schematic |
| mult_monotonic (steps that do not rise, each tap) | 0 | 0 | 0 | 0 | mult | schematic |
| mult_linearity | ≤ 5%, summer extracted | 0.055% | 0.077% | 0.088% | mult | schematic (not extracted) |
| mult_monotonic_mismatch, mult_linearity_mismatch (20 samples, tt) | 0; ≤ 5% | 0; 0.374% worst | | | mult | schematic |
| summer_bw (all codes +15) | ≥ 1.4 GHz, summer extracted | 2.05 GHz | 1.75 GHz | 2.38 GHz | summer | schematic (not extracted) |
| xtalk_eye (cancelled eye over quiet, worst skew) | ≥ 80% | 94.33% | 99.86% | 96.13% | model | model, 127 bits |
| training (train_words) | ≤ 262,144 | 226,570 | 200,658 | 226,572 | model | model |
| ber_estimate (log10_ber; stretch) | ≤ −12 | −338 | −311 | −371 | model | model, an estimate: 2 mV rms noise, 8 ps rms jitter |
| long_trace (errors_50mm; stretch) | 0 | not printed | not printed | not printed | model | the model has no 50 mm responses |
| logic_bench, logic_cases | 0 failed; ≥ 3 cases | 0 of 22 (7 listed misses; CI runs of 7620116 and 571915d) | | | logic | model around the Verilated RTL |
| logic_post_tap (the post tap's training cases; the fault lms_sign_post's row) | 0 failed | 0 of 3 | | | logic_post | model around the Verilated RTL |
| reset_unknown, reset_checked | 0; ≥ 1 | 0 of 592 outputs | | | reset | Icarus |
| slack_setup, slack_hold, route_violations | ≥ 0 ns; ≥ 0 ns; 0 | not run (no flow) | | | flow | — |
| dr1_sum_cm (summing-node CM from vcms) | ≤ 50 mV | 10.6 mV | 15.8 mV | 7.7 mV | summer | schematic |
| mult_current (each multiplier's supply increment at code 15) | ≤ 2 mA | 1.46 mA | 1.18 mA | 1.83 mA | summer | schematic |
| dr2_vref_offset (vref against the loaded mid-level, trained vr) | ±25 mV | −13.1 mV | −23.2 mV | −14.1 mV | lane | schematic |
| dr3_clk_rx_duty (pad moved 75 mV), dr3_ck_duty | ≤ 3%; ≤ 3% | 0.08%; 0.05% | 0.02%; 0.27% | 0.13%; 0.37% | clk_rx, clk_buf | schematic |
| ck_skew (ck against ckb, the real slicers as load) | ≤ 10 ps | 0.63 ps | 2.70 ps | 3.98 ps | clk_buf | schematic |
| dr5_min_pulse (ck on a 26 ps phase step) | ≥ 400 ps | 474 ps | 471 ps | 470 ps | clk_buf | schematic |
| dr6_rx_in_bw (lower of the first −3 dB and the one-pole equivalent of the loss at 1 GHz), rx_in_current | ≥ 2.5 GHz; ≤ 3 mA at tt | 3.25 GHz; 2.84 mA | 2.75 GHz | 3.87 GHz | rx_in | schematic |
| dr10 (Rout pull-down / pull-up, Rt) | 41.0–60.5 ohm | 49.95 / 49.96 / 49.98 | 60.06 / 59.23 / 59.47 | 41.33 / 41.95 / 41.93 | sst_drv, rx_term | schematic |
| dr13_summer_bw_sch (floorplan loads, before drawing) | ≥ 1.71 GHz at ss_hot | | 1.75 GHz | | summer | schematic |
| dr14_eye_margin (about the data slicers' threshold at their sampling instants) | ≥ 60 mV | 101.0 mV | 91.7 mV | 93.0 mV | lane | schematic |
| dr15_vref_trim (step; below / above vr = 8; non-monotonic) | ≤ 12; ≤ −75; ≥ 65 mV; 0 | 11.24; −89.9; +78.7; 0 | 10.68; −85.4; +74.7; 0 | 11.80; −94.4; +82.6; 0 | vref_gen | schematic |
| dr18_slicer_offset (sigma, 20 samples, untrimmed) | ≤ 8 mV at tt | 7.52 mV | | | slicer_os | schematic |
| dr20_es_swap (slicer decides on the reversed input) | 1 | 1 | 1 | 1 | slicer | schematic |
| dr23_tap_reach (full-scale tap over the FEXT's peak, at the trained ft) | ≥ 2 | 4.02 (ft 0) | 2.97 (ft 2) | 2.15 (ft 0) | model | model (responses from the schematic) |
| dr23_fext_left (FEXT rms left after the best code, at the trained ft) | ≤ 50% | **57.2%** | **54.3%** | 44.8% | model | model (responses from the schematic) |
| dr24_zeros_lock (127 zeros lock a checker) | 0 | 0 | | | reset | Icarus |
| dr29_step_errors, dr29_step_bits (code steps after the compared bits) | 0; ≥ 48 | 0 of 56 | 0 of 56 | 0 of 56 | lane | schematic |
| dr30_sum_offset (summing-node DC offset at tt's trained codes, mean ± 3σ, 20 samples) | within ±7.5 mV | **−28.5 / +32.7 mV** (σ 10.2) | | | mult | schematic |
| model_front_end_fit (model against the transistor front end, PRBS7) | ≤ 10% | 2.59% | 3.21% | 2.59% | model | model against schematic |
| demux_path_errors, demux_path_bits (the demux on the lane's clock path and slicers) | 0; ≥ 127 | 0 of 128 | 0 of 128 | 0 of 128 | demux_path | schematic (the kit cells as laid out) |
| demux_order, demux_setup, demux_hold | 0; ≥ 50 ps; ≥ 50 ps | 0; 250 / 350 ps | 0; 250 / 262.5 ps | 0; 250 / 350 ps | demux | schematic (the kit cells as laid out) |

Bold: a row missed. Rows that run once (logic, reset, the mismatch rows) fill the tt column. The
two DR23 rows read the model bench's lines (`fext_reach`, `fext_left_pct`: the smaller reach and
the larger share left of the two sides, at the trim ft the logic trained). The block budgets (driver edge, cr_diff's time
constant, slicer, ladder, clock path, demux) and their figures stand in the datasheet. The two
rows `mult_monotonic_tt` and `training_tt` repeat `mult_monotonic` and `training` at tt for the
planted faults `mult_msb7` and `ladder_crossed` (a fault reruns its row at every corner of that row).

### Crosstalk and the canceller (DR12, DR23)

The model sweeps both neighbours' skew in 1/16 UI on the victim's codes trained at skew 0, with
its FEXT taps at 0, takes the skew of the lowest eye as the worst, trains the bundle again there,
and prints three eyes of the victim at that skew over 127 bits: neighbours quiet, switching with
the FEXT taps at 0, switching with the trained taps. The FEXT path has a 2-bit corner trim `ft`
(fext_amp's tails, loads and degeneration; a higher ft is a faster path), one code for the bundle,
which the logic picks in its FEXT step. The `fext` bench measures the FEXT tap's answer to one
aggressor step against the FEXT itself, on transistors, at each ft.

| figure | tt | ss_hot | ff_cold | run | from |
|---|---|---|---|---|---|
| worst neighbour skew (both sides) | 0.75 UI | 0.6875 UI | 0.6875 UI | model | model |
| eye height, quiet / uncancelled / cancelled | 226.2 / 204.1 / 213.4 mV | 188.4 / 172.5 / 188.1 mV | 236.9 / 214.9 / 227.8 mV | model | model, 127 bits |
| cancelled, uncancelled over quiet | 94.3%, 90.2% | 99.9%, 91.6% | 96.1%, 90.7% | model | model |
| eye width, quiet / uncancelled / cancelled | 0.990 / 0.990 / 0.930 UI | 0.960 / 0.960 / 0.960 UI | 1.000 / 0.980 / 0.980 UI | model | model |
| trained ft; FEXT codes fl, fr; best code at the sampling phase | 0; +15, +15; 12, 13 | 2; +4, +4; 4, 4 | 0; +14, +15; 15, 15 | model | model |
| FEXT tap's reach at the trained ft (left / right) | 4.03 / 4.02 | 3.01 / 2.97 | 2.15 / 2.16 | model | model (responses from the schematic) |
| FEXT tap's lag behind the FEXT at the trained ft | 50 ps | 40 / 45 ps | 30 ps | model | model (responses from the schematic) |
| FEXT rms left after the best rms code at the trained ft (left / right) | 56.8 / 57.2% | 53.9 / 54.3% | 44.8 / 44.8% | model | model (responses from the schematic) |
| each ft 0 / 1 / 2 / 3 (left): reach; rms left | 4.03, 2.62, 1.97, 1.37; 56.8, 45.4, 53.1, 53.8% | 6.00, 3.94, 3.01, 2.11; 76.5, 62.0, 53.9, 49.5% | 2.15, 1.37, 1.01, 0.70; 44.8, 41.0, 57.6, 60.9% | model | model (responses from the schematic) |
| FEXT at the summing node, peak / rms | 12.07 / 2.68 mV | 8.44 / 1.99 mV | 14.25 / 3.29 mV | fext (signoff run of e92c844) | schematic |
| each ft 0 / 1 / 2 / 3: rms left after the best code | 63.4 / 51.9 / 55.1 / 54.5% | 86.0 / 70.9 / 59.7 / 53.4% | 51.1 / 47.1 / 60.3 / 64.5% | fext (signoff run of e92c844) | schematic |
| each ft 0 / 1 / 2 / 3: reach; lag | 3.59, 2.37, 1.82, 1.27; 57, 39, 25, 18 ps | 5.59, 3.80, 2.98, 2.09; 91, 64, 48, 39 ps | 2.09, 1.36, 1.04, 0.73; 36, 23, 10, 5 ps | fext (signoff run of e92c844) | schematic |

The trim's range covers the corners' spread of the path's delay (the lag falls from 57 to 18 ps at
tt on the `fext` bench). On the model each corner has a setting that leaves under half the FEXT's
rms with twice its reach (tt ft 1, ss_hot ft 3, ff_cold ft 0), none at every corner, and the
logic's trim search (the '1' level's tails at ±1 and ±2 ladder codes) does not find it at tt or
ss_hot: the FEXT left differs between settings by under 1 mV rms at the samples, inside one
ladder code. In the CI run of 9c36ede it trains ft 0 at tt (57.2% left), ft 2 at ss_hot (54.3%)
and ft 0 at ff_cold (reach 2.15, 44.8% left: both DR23 rows met there). The eye moves little with
it (model, trained codes held, each ft at its best taps: within 0.2 mV of the best setting's eye
at the three corners, signoff run of e92c844). The `fext` bench is not in CI (no row reads it):
its rows above are from the signoff run of e92c844, on the same FEXT cells. `signoff/pending`
holds `dr23_fext_left`, the trim search and the attempts.

**One transistor run at tt** (older cells and codes: the three cases of `make xtalk_tt`: the `lane` bench of the CI run of
0f185fc on its trained codes (c +13, p −1, fl +8, fr +14, ld 4, cd 6, ft 0) at the worst skew 0.6875
UI, then, by hand on the same commit, codes and skew, fl = fr = 0, and the neighbours held quiet at
'1'; schematic, 128 bits compared each):

| case | bit errors | eye height (best phase) | eye width | margin about the threshold (sampling phase) |
|---|---|---|---|---|
| neighbours quiet | 0 of 128 | 203.0 mV (at 310 ps) | 0.988 UI | 95.5 mV |
| switching, FEXT taps 0 (uncancelled) | 0 of 128 | 190.3 mV (93.7% of quiet, at 346 ps) | 0.988 UI | 83.5 mV |
| switching, trained taps fl +8, fr +14 (cancelled) | 0 of 128 | 188.7 mV (93.0% of quiet, at 230 ps) | 0.984 UI | 91.1 mV |

At the data slicers' sampling instants (240 / 236 ps in the fold), where the FEXT taps train, the
trained taps recover 7.6 of the 12.0 mV of margin that FEXT costs: 37% of the loss is left, within
DR23's half. The eye height at its best phase is not recovered: the cancelled eye is 1.6 mV lower
than the uncancelled one (112% of the 12.7 mV loss left), because the taps' lagging response adds
at phases away from the samples. The model at tt puts the cancelled eye at 194.6 mV (37% of the
loss left on the eye height). The same three cases on the cells and lane deck of 0e3483f gave
203.8 / 189.9 / 187.0 mV and 95.4 / 83.3 / 90.9 mV of margin; before the trim (84a1382) 203.6 /
188.1 / 192.9 mV and 95.5 / 82.5 / 93.5 mV. (`signoff/pending`, `dr23_eye_loss`.)

Plots: [doc/xtalk_eye_tt.png](doc/xtalk_eye_tt.png) (the three model eyes at tt, worst skew),
[doc/training_tt.png](doc/training_tt.png) (the victim lane's codes through training at tt, model),
[doc/eye_tt.png](doc/eye_tt.png) (the summing-node eye of the tt `lane` run; schematic, trained
codes, 127 bits), all three from the tt model and lane benches of the CI run of 0f185fc named
above (`doc/plots/*.gp` on that run's training.dat, xtalk_eye.dat and lane.wave).

The datasheet ([doc/datasheet.md](doc/datasheet.md)) has every figure per corner, the trained
codes, the blocks, the training sequence and the registers, the pins, and what changed from the
1.2 V design. Every design-review finding, with its severity, its fix and the run that shows it,
stands in one table, [doc/design_review.rst](doc/design_review.rst); design failures and their
fixes are in [doc/failures.md](doc/failures.md). Outside CI, each block's bench at the four
crossed corners is recorded in [doc/crossed.md](doc/crossed.md) (`make crossed`), and the summer,
the multipliers and the CR slip of DR9 at the skewed MOS corners in [doc/sweep.md](doc/sweep.md)
(`make sweep`), failures kept; their misses stand in `signoff/pending`.

## Sign-off

The project needs the machine's sign-off command `signoff` (read `signoff help`). It is the
project's sign-off: the project writes no runner, parser or judge of what it checks. Only a last
line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands in
`signoff/pending`, which CI prints on every run.

`.ci/run` on a clean clone of 571915d (with nothing beside it, an AMD EPYC machine with 8 cores
and 24 GiB, nothing else running) ends **SIGNOFF OPEN**, exit 0, in 24.9 minutes and 154.0
CPU-minutes (GNU time; the spec 1,313 s, then the faults 113 s; load 8.1 on average): the spec
70 of 77 items passed (the seven that failed stand in `signoff/pending`: the flow's three rows,
`tx_edge`, `cr_tau_lo`, `dr23_fext_left`, `dr30_sum_offset`), the faults 3 of 3 caught; tests 359 +
103 + 16 + 3 + 16 + 98 + 5 passed, 0 failed, no listed miss. The figures above are the CI run's of
9c36ede, and every line of `values.csv` is the same in the run of 571915d but `logic_cases` (20
then, 22 now; the logic bench's 7 listed misses are `reach_real`'s). CI
prints each bench's time at its end (`tools/ci_time`, `build/ci/table.txt`); the datasheet holds
that run's table and the earlier runs'. With nothing beside the clone signoff compares no lock
(`N/A lock`); `signoff lock` in the working tree of 571915d, with the lock beside it, passed (0 of
1 locked files missing or changed).

- `signoff/gwafir.limits.toml`: the locked rows of the specification (a copy of the lock).
- `signoff/gwafir.toml`: the leaf blocks, the benches, the project's own rows (design-review
  findings and block budgets) and the planted faults (`tests/faults/`).
- `signoff/pending`: every row not yet met, and every part not yet built, each with its reason.

## Use

```
make                 # all: the measurement programs (tools/), the model around the Verilated logic
                     # (build/model/gwafir_model), the logic's Verilator lint and Yosys synthesis, and
                     # the kit cells' extractions (make kitcells: signoff extract into build/extracted)
make test            # tests of the measurement programs, of the model and of the logic (Icarus, Verilator)
make lane CORNER=tt  # the lane bench at one corner: characterise, train on the model, then the
                     # transistor lane on the trained codes, then the code steps (16-25 CPU-minutes a
                     # corner on an AMD EPYC core)
make bench B=model CORNER=ss_hot   # any bench of signoff/gwafir.toml at one corner (signoff sim)
make check           # test and `signoff run` on each configuration in signoff/ (side by side with -j2,
                     # as CI runs it), then the pending list
make channel         # the channel model's bench (S21, FEXT, Rdc, pulse response) in build/channel
make plots           # doc/channel_loss.png and doc/eye_tt.png from a channel run and a lane run
                     # (LANE_RUN=folder of a lane run; default the last `make lane CORNER=tt`)
make xtalk_tt        # the crosstalk record at tt: three transistor lane runs (~30 CPU-minutes)
make training_spread # how far the training's end spreads: 60 trainings a corner on the model
                     # (doc/training_spread.md; runs the model bench at each corner when missing)
make crossed         # each block's bench at the crossed corners, recorded (outside CI)
make sweep           # summer, mult and lane at sf, fs, ss cold, ff hot, and the CR slip (DR9), recorded
bash .ci/run         # what CI runs: installs what the project uses, then make -j8 all and make -j2 check
```

The model plots come from a model run: `build/model/gwafir_model train --params P --codes-out
codes.txt --trace training.dat --eyes xtalk_eye.dat`, with P the `params.txt` that a `model` or
`lane` run wrote at the corner, then `gnuplot` with `doc/plots/training.gp` and
`doc/plots/xtalk_eye.gp` (their headers give the command lines).

Tools used: ngspice 45, g++ (C++17), GNU make, Verilator 5 (the model around the logic, and lint),
Icarus Verilog (the logic's unit benches and the reset test), Yosys with its built-in `read_slang`
(synthesis, latch check), bc, gnuplot (plots), and `signoff`. The kit is SKY130 under `$PDK_ROOT`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | the blocks, one hand-written SPICE subcircuit a file, with the reasons for the sizes beside the devices (`lane.spice` is the lane's top level); a repeated structure (multiplier, ladder, clock delay, fext_amp) is a unit subcircuit instanced by hand |
| `channel/` | the package channel models (coupled 25 mm microstrip, RLGC) |
| `benches/` | ngspice decks of the blocks; the command benches `model.sh` (characterise and train), `lane.sh` with `lane.sp` (the transistor lane), `logic.sh` and `reset.sh` (with `reset_tb.sv`); `benches/char/` the model's characterisation decks; `benches/standin/` the behavioural stand-ins that first closed the lane |
| `rtl/` | the controller `gwafir_ctrl`, SystemVerilog: lanes, PRBS7, SS-LMS, searches, sequencer (`seq.sv`), registers (`regs.sv`, the map in its header) |
| `model/` | the bit-by-bit C++17 model of the 16-lane bundle around the Verilated controller |
| `tools/` | C++17 measurements (eye, margin, PRBS compare, energy, levels, linearity, FEXT fit, step responses, characterisation tables) |
| `tests/` | `tests/tools/` (the measurements' tests), `tests/model/`, `tests/rtl/` (the logic's unit benches), `tests/cases/` (own inputs; `tests/cases/logic/` the logic bench's cases and parameter sets), `tests/faults/` (planted bugs) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | every document of the project (below) |

In `doc/`:

- [datasheet.md](doc/datasheet.md): pins of the lane and of the controller, training and
  registers, trained codes and figures per corner with their runs, energy per supply and block,
  what changed from the 1.2 V design.
- [design_review.rst](doc/design_review.rst): the one table of every design-review finding
  (failing case, severity, fix, the run that shows it, status).
- [failures.md](doc/failures.md): each design failure, with its cause and fix.
- [crossed.md](doc/crossed.md) and [sweep.md](doc/sweep.md): the records of `make crossed` (each
  block's bench at ss / 1.71 V / −40 °C, ff / 1.71 V / 125 °C and the two MOS corners with the
  opposite passives) and `make sweep` (sf, fs, ss cold, ff hot; the CR capacitor ten times too
  small), schematic, run outside CI.
- Plots, each named with its run in its title: [channel_loss.png](doc/channel_loss.png) (the
  channel bench, `make channel`), [eye_tt.png](doc/eye_tt.png) (the lane bench at tt, schematic,
  trained codes), [training_tt.png](doc/training_tt.png) and
  [xtalk_eye_tt.png](doc/xtalk_eye_tt.png) (a model run on the tt parameters); the gnuplot
  scripts are in `doc/plots/`.

Not built yet: `flow/` (the controller's OpenROAD flow script) and `layout/summer.py` (the drawn
summer, klayout.db).
