# gwafir datasheet

Receive-side CT-FIR crosstalk canceller, one lane of a 16-lane single-ended die-to-die bundle,
2 Gb/s (UI 500 ps) with a forwarded 1 GHz clock, half-rate sampling. SKY130, 1.8 V ±5%, −40 to
125 °C. Corners: tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, resistors and capacitors high),
ff_cold (ff, 1.89 V, −40 °C, low).

Every figure here is from the transistor schematics (ngspice 45 on the kit's models; no block is
drawn or extracted yet), made by the project's benches under `signoff sim signoff/gwafir.toml
BENCH --corner C`. Lane figures name the bits simulated: a short transient proves no low error
rate.

## Pins of the lane (cells/lane.spice)

| pin | dir | what |
|---|---|---|
| pad_v, pad_l, pad_r, pad_ck | in | this lane's data pad, the left and right neighbours' pads, the forwarded clock's pad; each ends in a 50 ohm res_high_po termination to its lane's supply |
| c4..c0, p4..p0, fl4..fl0, fr4..fr0 | in | tap codes, sign-magnitude (bit 4 = sign, 1 = negative): cursor, post-cursor, left FEXT, right FEXT; static CMOS |
| ld3..ld0 | in | delay-line load code (one UI after trim) |
| cd4..cd0 | in | clock-delay code (one LSB ~26-39 ps) |
| t4..t0 | in | error-slicer threshold code (~11.5 mV a step at tt) |
| rstb | in | reset of the clock dividers and the demux, active low |
| w7..w0 | out | data word at 250 MHz, w0 oldest; w and e change just after ck250 rises; sample on ck250 falling |
| e3..e0 | out | error-slicer samples, e(m) with w(2m) |
| ck125 | out | 125 MHz clock for the controller |
| sump, sumn, vref | out | summing node and data reference (observation) |
| vdd_rx, vdd_ck, vdd_nb, vss | supply | receiver; clock path; the neighbours' stages (not counted in this lane's energy) |

## The lane (bench `lane`, benches/lane.sh)

PRBS7 through the SST driver, the coupled 25 mm channel (3.0 dB at 1 GHz, FEXT 9.9%, Rdc 22 ohm)
and the pads, both neighbours switching (PRBS7 at other phases, 50 ohm, 40 ps edges), forwarded
clock, 84 ns transient; bits compared at the demux outputs after a lag search, eye, energy and
levels over one PRBS7 period (127 UI). Codes of `benches/lane_codes.txt`, chosen by hand until the
logic trains them: c = +14, p = −3, fl = fr = 0 and t = 16 at every corner; ld = 7 / 3 / 12 and
cd = 22 / 10 / 14 at tt / ss_hot / ff_cold.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bit errors / bits compared | 0 / ≥ 127 | 0 / 136 | 0 / 136 | 0 / 136 |
| summing-node eye height (both phases, 127 bits) | ≥ 120 mV (extracted) | 175.3 mV | 153.2 mV | 206.3 mV |
| eye width | ≥ 0.55 UI | 0.936 UI | 0.924 UI | 0.936 UI |
| energy: driver + receiver + clock path (pJ/bit) | ≤ 55 (tt) | 36.0 (2.0 + 17.3 + 16.7) | 28.9 (2.0 + 13.2 + 13.7) | 45.1 (2.0 + 22.6 + 20.4) |
| vref against the pad's loaded mid-level (DR2) | ±25 mV | −2.6 mV | +8.7 mV | −15.8 mV |
| summing-node CM at the lane's codes (DR1) | vcms ±50 mV | 1.349 V (vcms 1.350) | 1.290 V (1.283) | 1.411 V (1.418) |

The eye (doc/eye_tt.png, from the tt run) opens with both FEXT taps at 0: at the eye centre FEXT
is small, and it narrows the crossings. A trial of the lane bench at tt with fl = fr = +6 in place of
the file's codes gave 177.8 mV and 0.916 UI, and with −6 gave 174.3 mV and 0.892 UI (schematic,
136 bits error-free each; runs of a working copy, codes not committed): the best FEXT codes are for
the training to find (the logic is not built). The summer is the schematic at every corner here:
the rows ask for it extracted, which waits for its layout.

## Blocks (schematic; tt / ss_hot / ff_cold)

| block | figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|---|
| sst_drv | Rout pull-down / pull-up (ohm) | 49.95 / 49.96 | 60.06 / 59.23 | 41.33 / 41.95 | 41.0-60.5 |
| sst_drv | 20-80% edge at the TX pad (ps) | 55.9 | **85.1** | 38.1 | ≤ 80 |
| sst_drv | supply current, 50% ones (mA) | 2.18 | 2.28 | 2.06 | |
| rx_term | Rt (ohm) | 49.98 | 59.47 | 41.93 | 41.0-60.5 |
| vref_gen | vref (V), error against the loaded mid-level (mV) | 1.418, −0.02 | 1.348, +9.7 | 1.487, −12.2 | ±25 mV |
| vref_gen | settling from power-up (ns) | 154 | 201 | 117 | < 1000 |
| rx_in | bandwidth into its loads (GHz) | 4.04 | 3.63 | 4.57 | ≥ 2.5 |
| rx_in | gain, output CM (V) | 0.655, 1.398 | 0.657, 1.352 | 0.651, 1.447 | CM 1.30-1.50 |
| rx_in | current (mA) | 2.84 | 2.14 | 3.72 | ≤ 3 (tt) |
| cr_diff | time constant (ps) | 28.9 | **41.1** | 20.3 | 20-40 |
| dly_line | delay at ld 0 / 15 (ps) | 369 / 664 | 442 / 787 | 305 / 550 | ld 0 ≤ 470 at ss_hot, ld 15 ≥ 530 at ff_cold |
| dly_line | ld for 1 UI (delay) | 7 (507 ps) | 3 (511 ps) | 12 (501 ps) | ±15 ps |
| dly_line | current (mA), swing (mV pp), CM (V) | 2.79, 459, 1.423 | 2.11, 429, 1.377 | 3.67, 456, 1.468 | ≤ 4 mA |
| mult | nonmonotonic steps; linearity error (%) (each tap, others at 0 and +15) | 0; 0.06 | 0; 0.06 | 0; 0.08 | 0; ≤ 5 |
| mult | mismatch, 20 samples at tt: steps; worst linearity (%) | 0; 0.35 | | | 0; ≤ 5 |
| summer | bandwidth at all +15 (GHz) | 1.69 | 1.45 | 1.94 | ≥ 1.4 (goal 2) |
| summer | cursor gain at +15 | 0.54 | 0.46 | 0.58 | target ~0.8-1 |
| summer | worst CM distance from vcms (mV) | 10.7 | 16.9 | 7.4 | ≤ 50 |
| summer | supply current at all +15 (mA) | 8.18 | 6.78 | 9.93 | |
| slicer | clock to q at 5 mV (ps) | 208 | **276** | 160 | ≤ 250 at ss_hot |
| slicer | kickback at the summing node, single-ended (mV) | **38** | **28** | **50** | ≤ 10 |
| slicer | input capacitance (fF a side), current (mA) | 21.3, 0.24 | 20.8, 0.24 | 21.6, 0.24 | |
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

## What changed from the 1.2 V design

The multiplier follows "A Low Voltage CMOS Multiplier for High Frequency Equalization" (Abbott,
Plett and Rogers): binary stages of matched degenerated cascode units under a 5-bit
sign-magnitude word, and a swap switch at the input for the sign (sect. II-III). For this lane:

- **DC-coupled input.** The 1.2 V design's 10 pF input capacitor and its bottom plate loaded the
  delay line (sect. IV). Here each multiplier takes its input straight from rx_in, the delay line
  or a CR differentiator at their ~1.4 V common mode. The swap switch is PMOS, because an NMOS
  pass device cannot conduct at that common mode.
- **A one-UI delay of several trained cells.** One UI (500 ps) spans eight switched-load CML
  cells whose load code ld is trained per corner (7, 3 and 12 at tt, ss_hot and ff_cold).
- **Aggressor taps.** Two of the four multipliers cancel the neighbours' far-end crosstalk,
  fed through CR differentiators because microstrip FEXT is the aggressor's derivative.
- **1.8 V, and a summing node held at vcms.** Each unit carries a PMOS bleed that supplies 3/4 of
  its current. The summer's load carries a fixed drop, and degenerated NMOS sinks under a slow
  CMFB hold the node's common mode at 0.75 VDD for every code set.
- **Weights are not k/15.** gm·Rdeg is ~1.2, so a tap's gain tracks RL/Rdeg only loosely, and
  the cursor gain at code 15 is 0.46-0.58 over the corners. The model takes each multiplier's
  31-code table from simulation at the corner.
