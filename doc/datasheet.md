# gwafir datasheet

Receive-side CT-FIR crosstalk canceller, one lane of a 16-lane single-ended die-to-die bundle,
2 Gb/s (UI 500 ps) with a forwarded 1 GHz clock, half-rate sampling. SKY130, 1.8 V ±5%, −40 to
125 °C. Corners (signoff/gwafir.limits.toml): tt (tt, 1.8 V, 27 °C), ss_hot (ss, 1.71 V,
125 °C, resistors and capacitors high), ff_cold (ff, 1.89 V, −40 °C, low).

**How to read the figures.** Every figure names its run: the bench (`signoff sim
signoff/gwafir.toml BENCH --corner C`, or `make bench B=BENCH CORNER=C`; the lane: `make lane
CORNER=C`) and its source: *schematic* (ngspice 45 on the kit's models, the transistor
schematics with estimated wire loads), *model* (the bit-by-bit C++ model, an estimate) or
*extracted* (the drawn summer's extracted netlist in the lane). Today every figure is from the
schematic: no block is drawn or extracted, and the model and the logic are not built. **—**
marks a figure that no run has made yet. Lane figures give the bits simulated: a short transient
proves no low error rate. The lane runs on hand-chosen codes until the logic trains them (see
"Trained codes").

## Pins of the lane (cells/lane.spice)

| pin | dir | what |
|---|---|---|
| pad_v, pad_l, pad_r, pad_ck | in | this lane's data pad, the left and right neighbours' pads, the forwarded clock's pad; each ends in a 50 ohm res_high_po termination to the supply of the lane that owns it |
| c4..c0, p4..p0, fl4..fl0, fr4..fr0 | in | tap codes, sign-magnitude (bit 4 = sign, 1 = negative): cursor, post-cursor, left FEXT, right FEXT; static CMOS from the registers |
| ld3..ld0 | in | delay-line load code (one UI after training) |
| cd4..cd0 | in | clock-delay code, shared by the bundle (largest step 26-39 ps over the corners, `clk_dly` bench) |
| t4..t0 | in | error-slicer threshold code, thp − thn = dLev (11.5 mV a step at tt, `ladder` bench) |
| vr3..vr0 | in | vref trim; 8 = the divider's own point (the trim itself is not built: every code gives the vr = 8 point) |
| es | in | 1 reverses the error slicer's signal inputs (the '0' test of the offset loop, DR20; the swap is not built: es is carried to the slicer's port) |
| rstb | in | reset of the clock dividers and the demux, active low |
| w7..w0 | out | data word at 250 MHz, w0 oldest, w(2m) even samples (ck), w(2m+1) odd (ckb); w and e change just after ck250 rises |
| e3..e0 | out | error-slicer decisions, e(m) taken with w(2m) |
| ck125 | out | 125 MHz word clock for the controller |
| sump, sumn, vref | out | summing node and data reference (observation) |
| vdd_rx, vdd_ck, vdd_nb, vss | supply | receiver; clock path; the neighbours' terminations, stages and vref (not counted in this lane's energy, DR11); ground |

## Pins of the controller gwafir_ctrl (rtl/gwafir_ctrl.sv, 16 lanes)

Synthesisable SystemVerilog at 125 MHz (architecture sect. 4). **Not built**: the ports are fixed
as below; lane i's left neighbour is lane i−1, its right lane i+1 (lane 0 has no left, lane 15 no
right; their outer FEXT taps hold 0).

| pin | dir | width | what |
|---|---|---|---|
| clk125 | in | 1 | word clock (`clk_buf`'s ck125) |
| clk250 | in | 1 | the demux's word clock; only the 8:16 input register uses it |
| rst_n | in | 1 | reset, asynchronous assert, synchronous release in each domain |
| w | in | NL×8 | lane i: w[8i+7:8i], w[8i] oldest (the analog demux, 250 MHz) |
| e | in | NL×4 | lane i: e[4i+3:4i], e[4i+m] taken with w[8i+2m] |
| reg_we, reg_addr, reg_wdata | in | 1, 8, 16 | register port (clk125) |
| reg_rdata | out | 16 | register read-back |
| c, p, fl, fr | out | NL×5 each | lane i: [5i+4:5i], sign-magnitude, bit 4 = sign (1 = negative) |
| ld | out | NL×4 | delay-line load code |
| t | out | NL×5 | ladder (dLev) code |
| es | out | NL | error slicer's inputs reversed (the '0' test) |
| vr | out | NL×4 | vref trim, 8 = untrimmed |
| cd | out | 5 | clock delay, shared by the bundle; moves at most one code a word (DR5) |
| unlocked | out | NL | lanes whose PRBS7 checker is not locked, flagged by number (DR8, DR24) |
| fext_reach, no_eye, timeout, done, fail | out | 1 each | flags (below) |
| state | out | 4 | sequencer state |

## Training (architecture sect. 4; not built)

The sequencer trains every lane on PRBS7 from the far die, each step with a time-out in 125 MHz
words. The training row asks for error-free PRBS on all 16 lanes within 262,144 words at every
corner (model).

| step | what it sets | time-out (words) | words used: tt / ss_hot / ff_cold (model) |
|---|---|---|---|
| RESET | codes to safe values | 64 | — / — / — |
| CLK_SWEEP | per-lane pass masks over cd; cd to the centre of the widest passing run in the AND of locked lanes' masks, both ends of the range counting as failures, no wrap (DR4); one LSB a word (DR5) | 32 × 256 | — / — / — |
| LEVEL | c (SS-LMS on even '1' samples against +dLev), t (dLev on a 256-update mean of c, up below 12, down above 14, DR7, DR21), vr (the offset loop: '0's tested with es = 1 at −dLev, DR15, DR20) | 32,768 | — / — / — |
| LOAD_SEARCH | ld per lane | 16 × 6,144 | — / — / — |
| FEXT | fl, fr: SS-LMS at the final sampling phase on the aggressor's transitions either side of the sample; a tap adapts only while its aggressor is locked (DR8, DR12, DR23) | 16,384 | — / — / — |
| FINAL | c, p, then a sweep | 16,384 + 8,192 | — / — / — |
| CHECK | error-free PRBS7 | 4,096 | — / — / — |
| DONE / FAIL | FAIL keeps its cause | | |
| all steps | planned ≈ 185,000 | limit 262,144 | `model.train_words`: — / — / — |

Flags: `fext_reach` (a FEXT tap at ±15 over the last 1,024 updates, 75% or more of them outward:
coupling beyond the tap's reach), `no_eye` (no passing clock-delay run), `timeout` (a step ran out
of words), `unlocked[15:0]` (lanes whose checker never locked; a lock needs PRBS7 weight, at least 64
ones and 32 transitions in 127 bits, so a lane stuck at '0' stays unlocked, DR24), `done`, `fail`.
State encoding: not built.

**Registers (not built).** The map is the logic's to define, in the header of rtl/regs.sv. It is to
hold at least: a start/restart bit, read-back of every lane's codes and of the flags, a manual-code
override, and a time-out scale for tests.

## Trained codes (victim lane 7; model, then the transistor lane)

Written by the model (`gwafir_model train`, the `codes.txt` that the lane bench reads). None
trained yet; the lane runs today on the hand-chosen codes of `benches/lane_codes.txt` (its
comments give the reasons), shown for the runs below.

| code | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| c, p, fl, fr (trained) | — | — | — | model |
| ld, cd, t, vr, es (trained) | — | — | — | model |
| neighbours' skew at the worst case, skew_l_ui / skew_r_ui | — | — | — | model |
| hand-chosen c, p, fl, fr | +14, −3, 0, 0 | +14, −3, 0, 0 | +14, −3, 0, 0 | benches/lane_codes.txt |
| hand-chosen ld, cd, t | 7, 22, 16 | 3, 10, 16 | 12, 14, 16 | benches/lane_codes.txt |
| vr, es (fixed until trained: the untrimmed divider, es low) | 8, 0 | 8, 0 | 8, 0 | benches/lane.sh |

## Figures of the specification's rows, per corner

| row (figure) | limit | tt | ss_hot | ff_cold | run | source |
|---|---|---|---|---|---|---|
| prbs_tt, prbs (bit errors / bits compared) | 0 / ≥ 127 | 0 / 136 | 0 / 136 | 0 / 136 | lane | schematic, hand-chosen codes |
| prbs, summer extracted | 0 / ≥ 127 | — | — | — | lane | extracted |
| eye_height (summing-node eye, both phases, 127 bits) | ≥ 120 mV, extracted | 175.3 mV | 153.2 mV | 206.3 mV | lane | schematic, hand-chosen codes |
| eye_height, summer extracted | ≥ 120 mV | — | — | — | lane | extracted |
| eye_width | ≥ 0.55 UI, extracted | 0.936 UI | 0.924 UI | 0.936 UI | lane | schematic, hand-chosen codes |
| eye_width, summer extracted | ≥ 0.55 UI | — | — | — | lane | extracted |
| energy (driver + receiver + clock path) | ≤ 55 pJ/bit, tt | 36.0 pJ/bit | 28.9 pJ/bit | 45.1 pJ/bit | lane | schematic |
| model_agreement (model_eye_error_pct) | ≤ 20% | — | — | — | lane | model against schematic |
| mult_monotonic (nonmonotonic_steps, each tap, others at 0 and +15) | 0 | 0 | 0 | 0 | mult | schematic |
| mult_linearity (linearity_error_pct) | ≤ 5%, extracted | 0.06% | 0.06% | 0.08% | mult | schematic |
| mult_monotonic_mismatch, mult_linearity_mismatch (20 samples) | 0; ≤ 5% | 0; 0.35% worst | | | mult | schematic |
| mult rows, summer extracted | as above | — | — | — | mult | extracted |
| summer_bw (bw_ghz, all codes +15) | ≥ 1.4 GHz, extracted | 1.69 GHz | 1.45 GHz | 1.94 GHz | summer | schematic |
| summer_bw, extracted | ≥ 1.4 GHz | — | — | — | summer | extracted |
| xtalk_eye (xtalk_eye_pct) | ≥ 80% | — | — | — | model | model |
| training (train_words) | ≤ 262,144 | — | — | — | model | model |
| ber_estimate (log10_ber; 2 mV rms noise, 8 ps rms jitter) | ≤ −12 (stretch) | — | — | — | model | model, an estimate |
| long_trace (errors_50mm) | 0 (stretch) | — | — | — | model | model |
| logic_bench, logic_cases (failures, cases) | 0; ≥ 3 | — | | | logic | model around the RTL |
| reset_unknown, reset_checked | 0; ≥ 1 | — | | | reset | Icarus |
| slack_setup, slack_hold (ns), route_violations | ≥ 0; ≥ 0; 0 | — | | | flow | OpenROAD, slow and fast |

Rows that run once (logic, reset, flow; the mismatch rows at tt) fill the tt column only.

## The lane (bench `lane`, benches/lane.sh)

PRBS7 through the SST driver, the coupled 25 mm channel (3.0 dB at 1 GHz, FEXT 9.9%, Rdc 22 ohm;
`make channel`) and the pads, both neighbours switching (PRBS7 at other phases, 50 ohm, 40 ps
edges), forwarded clock, 84 ns transient; bits compared at the demux outputs after a lag search,
eye, energy and levels over one PRBS7 period (127 UI). Codes: the hand-chosen ones above. The
neighbours' sources are edge-aligned with the victim driver's input, not yet timed at the TX
pads (DR12). Its rows' figures (bit errors, eye, energy) stand in the table above; its other
figures:

| figure | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| eye margin about the data slicers' threshold at their sampling instants (DR14) | ≥ 60 mV (own row, to be entered) | — | — | — | schematic |
| vref against the pad's loaded mid-level (DR2) | ±25 mV | −2.6 mV | +8.7 mV | −15.8 mV | schematic |
| summing-node CM at the lane's codes (DR1) | vcms ±50 mV | 1.349 V (vcms 1.350) | 1.290 V (1.283) | 1.411 V (1.418) | schematic |
| model's eye on the same codes, skew and bits | | — | — | — | model |
| eye, neighbours quiet / switching, FEXT taps 0 / trained taps, worst skew (`make xtalk_tt`) | | — / — / — | | | schematic |

The eye (doc/eye_tt.png, from the tt run) opens with both FEXT taps at 0: at the eye centre FEXT
is small, and it narrows the crossings. A trial of the lane bench at tt with fl = fr = +6 in place of
the file's codes gave 177.8 mV and 0.916 UI, and with −6 gave 174.3 mV and 0.892 UI (schematic,
136 bits error-free each; runs of a working copy, codes not committed): the best FEXT codes are for
the training to find (the logic is not built). The summer is the schematic at every corner here:
the rows ask for it extracted, which waits for its layout.

## Crosstalk and the canceller (DR12, DR23)

| figure | goal | tt | ss_hot | ff_cold | run | source |
|---|---|---|---|---|---|---|
| FEXT at the summing node, peak / rms (mV) | | — | — | — | fext | schematic |
| FEXT tap's reach (full-scale tap peak over FEXT peak) | ≥ 2 | — | — | — | fext | schematic |
| FEXT tap's lag against the FEXT (ps) | | — | — | — | fext | schematic |
| FEXT rms left after the best code (%) | ≤ 50 | — | — | — | fext | schematic |
| worst neighbour skew (UI) | | — | — | — | model | model |
| eye at the worst skew: quiet / uncancelled / cancelled (mV) | cancelled ≥ 80% of quiet | — | — | — | model | model |

## Blocks (schematic; tt / ss_hot / ff_cold)

| block | figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|---|
| sst_drv | Rout pull-down / pull-up (ohm) | 49.95 / 49.96 | 60.06 / 59.23 | 41.33 / 41.95 | 41.0-60.5 |
| sst_drv | 20-80% edge at the TX pad (ps) | 55.9 | **85.1** | 38.1 | ≤ 80 |
| sst_drv | supply current, 50% ones (mA) | 2.18 | 2.28 | 2.06 | |
| rx_term | Rt (ohm) | 49.98 | 59.47 | 41.93 | 41.0-60.5 |
| vref_gen | vref (V), error against the loaded mid-level (mV) | 1.418, −0.02 | 1.348, +9.7 | 1.487, −12.2 | ±25 mV |
| vref_gen | settling from power-up (ns) | 154 | 201 | 117 | < 1000 |
| vref_gen | trim range (mV), largest step (mV), steps that do not rise | — | — | — | ≥ ±90, ≤ 12, 0 |
| rx_in | bandwidth into its loads (GHz) | 4.04 | 3.63 | 4.57 | ≥ 2.5 |
| rx_in | gain, output CM (V) | 0.655, 1.398 | 0.657, 1.352 | 0.651, 1.447 | CM 1.30-1.50 |
| rx_in | current (mA) | 2.84 | 2.14 | 3.72 | ≤ 3 (tt) |
| cr_diff | time constant (ps) | 28.9 | **41.1** | 20.3 | 20-40 |
| dly_line | delay at ld 0 / 15 (ps) | 369 / 664 | 442 / 787 | 305 / 550 | ld 0 ≤ 470 at ss_hot, ld 15 ≥ 530 at ff_cold |
| dly_line | ld for 1 UI (delay) | 7 (507 ps) | 3 (511 ps) | 12 (501 ps) | ±15 ps |
| dly_line | current (mA), swing (mV pp), CM (V) | 2.79, 459, 1.423 | 2.11, 429, 1.377 | 3.67, 456, 1.468 | ≤ 4 mA |
| mult | nonmonotonic steps; linearity error (%) (each tap, others at 0 and +15) | 0; 0.06 | 0; 0.06 | 0; 0.08 | 0; ≤ 5 |
| mult | mismatch, 20 samples at tt: steps; worst linearity (%) | 0; 0.35 | | | 0; ≤ 5 (goal 2.5) |
| summer | bandwidth at all +15 (GHz) | 1.69 | 1.45 | 1.94 | ≥ 1.4 extracted; ≥ 1.71 on the schematic at ss_hot (DR22) |
| summer | cursor gain at +15 | 0.54 | 0.46 | 0.58 | target ~0.8-1 |
| summer | worst CM distance from vcms (mV) | 10.7 | 16.9 | 7.4 | ≤ 50 |
| summer | supply current at all +15 (mA) | 8.18 | 6.78 | 9.93 | |
| slicer | clock to q at 5 mV (ps) | 208 | **276** | 160 | ≤ 250 at ss_hot |
| slicer | kickback at the summing node, single-ended (mV) | **38** | **28** | **50** | ≤ 10 |
| slicer | input capacitance (fF a side), current (mA) | 21.3, 0.24 | 20.8, 0.24 | 21.6, 0.24 | |
| slicer | offset sigma, 20 samples (mV) | — | | | ≤ 8 (DR18) |
| slicer | both polarities of es decided right | — | — | — | (DR20) |
| ladder | range (mV), step (mV), current (mA) | 357, 11.5, 0.20 | 333, 10.7, 0.16 | 380, 12.3, 0.25 | ≥ 300, monotonic |
| clk_rx | duty error (%), with the pad moved 75 mV (%) | 0.08, 0.08 | 0.01, 0.02 | 0.13, 0.13 | ≤ 3 |
| clk_rx | current (mA) | 0.48 | 0.35 | 0.63 | |
| clk_dly | range (ps), largest step (ps) | 979, 32.1 | 1145, 38.9 | 800.8, 25.98 | ≥ 800; ≤ 26 at ff_cold |
| clk_dly | current (mA) | 4.58 | 3.49 | 5.99 | |
| clk_buf | ck duty error (%), ck/ckb skew (ps) | 0.04, 0.46 | 0.03, 0.32 | 0.37, 3.7 | ≤ 3; ≤ 10 |
| clk_buf | shortest ck pulse on a 26 ps input phase step (ps) | 474 | 474 | 470 | ≥ 400 |
| clk_buf | current (mA) | 1.29 | 1.15 | 1.47 | |
| demux | bit order errors; setup / hold margin (ps) | 0; 250 / 437 | 0; 250 / 350 | 0; 250 / 437 | 0; ≥ 50 |

Bold: a budget missed (doc/failures.md, signoff/pending).

## Energy per block

Measured on the lane (bench `lane`, schematic, hand-chosen codes, over the 127 UI of the eye
window): the mean power of each supply over 2 Gb/s.

| share (pJ/bit) | budget (tt) | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| data driver (`vdd_tx`) | 8.5 | 2.0 | 2.0 | 2.0 |
| receiver (`vdd_rx`: own termination, rx_in, vref, bias, delay line, summer, slicers, ladder, demux) | 16 | **17.3** | 13.2 | 22.6 |
| clock path (`vdd_ck`: the clock's termination, clk_rx, clk_dly, clk_buf) | 15 | **16.7** | 13.7 | 20.4 |
| total | 40 (limit 55 at tt) | 36.0 | 28.9 | 45.1 |

Each block alone, from its own bench's supply current I at the corner's supply: I × VDD ÷
2 Gb/s (derived here from the block benches' currents, schematic; a block bench runs its block
at its own codes, signals and loads, so these need not add up to the lane's shares above). The terminations, vref_gen, bias_gen and the demux have no current
figure yet.

| block | bench's operating point | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| sst_drv | 50% ones | 1.96 | 1.95 | 1.95 |
| rx_in (victim) | its real loads | 2.56 | 1.83 | 3.52 |
| dly_line | 8 cells | 2.51 | 1.80 | 3.47 |
| summer | all codes +15 | 7.36 | 5.80 | 9.38 |
| slicers (3 × 0.24 mA) | as the slicer bench clocks them | 0.65 | 0.62 | 0.68 |
| ladder | | 0.18 | 0.14 | 0.24 |
| clk_rx | | 0.43 | 0.30 | 0.60 |
| clk_dly | | 4.12 | 2.98 | 5.66 |
| clk_buf | | 1.16 | 0.98 | 1.39 |
| rx_term (own and clock), vref_gen, bias_gen, demux | | — | — | — |

## What changed from the 1.2 V design

The multiplier follows "A Low Voltage CMOS Multiplier for High Frequency Equalization" (Abbott,
Plett and Rogers): binary stages of matched degenerated cascode units under a 5-bit
sign-magnitude word, and a swap switch at the input for the sign (sect. II-III). For this lane:

- **DC-coupled input.** The 1.2 V design's 10 pF input capacitor and its bottom plate loaded the
  delay line (sect. IV). Here each multiplier takes its input straight from rx_in, the delay line
  or a CR differentiator at their ~1.4 V common mode. The swap switch is PMOS, because an NMOS
  pass device cannot conduct at that common mode.
- **A one-UI delay of several trained cells.** One UI (500 ps) spans eight switched-load CML
  cells whose load code ld is set per corner: 7, 3 and 12 at tt, ss_hot and ff_cold give 507,
  511 and 501 ps (`dly_line` bench, schematic); the logic's load search is to train it.
- **Aggressor taps.** Two of the four multipliers cancel the neighbours' far-end crosstalk,
  fed through CR differentiators because microstrip FEXT is the aggressor's derivative.
- **1.8 V, and a summing node held at vcms.** Each unit carries a PMOS bleed that supplies 3/4 of
  its current. The summer's load carries a fixed drop, and degenerated NMOS sinks under a slow
  CMFB hold the node's common mode at 0.75 VDD for every code set.
- **Weights are not k/15.** gm·Rdeg is ~1.2, so a tap's gain tracks RL/Rdeg only loosely, and
  the cursor gain at code 15 is 0.46-0.58 over the corners (`summer` bench, schematic). The model
  takes each multiplier's 31-code table from simulation at the corner.
