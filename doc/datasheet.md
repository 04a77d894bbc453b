# gwafir datasheet

Receive-side CT-FIR crosstalk canceller, one lane of a 16-lane single-ended die-to-die bundle,
2 Gb/s (UI 500 ps) with a forwarded 1 GHz clock, half-rate sampling. SKY130, 1.8 V ±5%, −40 to
125 °C. Corners (signoff/gwafir.limits.toml): tt (tt, 1.8 V, 27 °C), ss_hot (ss, 1.71 V,
125 °C, resistors and capacitors high), ff_cold (ff, 1.89 V, −40 °C, low).

**How to read the figures.** Unless a table says otherwise, every figure here comes from one run:
the **CI run of 9c36ede** (`.ci/run` in a clean clone of commit 9c36ede with nothing beside it, an
empty HOME, CI=true, on an AMD EPYC machine with 8 cores and nothing else running: the build, the
project's tests, `signoff run signoff/gwafir.toml` at tt, ss_hot and ff_cold, and the planted
faults; each bench's run is named in the table). It ended SIGNOFF OPEN, exit 0, in 27 min 49 s of
wall (GNU time) and 166.3 CPU-minutes (user 9,821 s + system 157 s; spec 1,450 s, faults 136 s): 70
of the 77 spec items passed, the 7 that failed (`slack_setup`, `slack_hold`, `route_violations`,
`tx_edge`, `cr_tau_lo`, `dr23_fext_left`, `dr30_sum_offset`) all stand in `signoff/pending`; the 3
planted faults were caught; the tests passed 359 + 93 + 16 + 3 + 16 + 92 + 5, 0 failed. The CI run
of 650f665 (the same cells and benches; the `demux_path` post chained, comments and documents
changed) gave all 366 lines of `values.csv` the same, in 23 min 37 s and 146.3 CPU-minutes (*CI's
time*, below). Commit 9c36ede simulates the kit's standard cells from their layouts (below) and mends
the demux and clk_buf for them. Every block figure of the blocks it did not change (all but the
demux and clk_buf) reads as in the CI run of 0b81bc1 and the runs after it on the same cells (the
101 values of their rows in this run's `values.csv`, each found among the figures here); the lane's
and the model's figures moved, because the clock table that the model trains on moved and the
training's end is a draw (`training_sensitivity`): the codes trained at each corner changed. Parts
that quote earlier runs name them (the summing node at DC, the transistor crosstalk record of `make
xtalk_tt`, the earlier CI runs' times). The `fext` and `fext_amp` benches feed no row, so CI does
not run them: their figures here are from the older **signoff run of e92c844** (older cells) and say
so. A figure that the CI run of 9c36ede did not make keeps the name of the run that made it. Each
figure also says what it comes from. *Schematic* means ngspice 45 on the kit's models, the
transistor schematics with estimated wire loads, and the kit's standard cells in the demux and
clk_buf from their own layouts, extracted by `signoff extract` (capacitance only: the cells'
junction areas and wiring; `make kitcells`); the slicer benches' load stand-in `dfxtp_1`, which no
block instances, is the kit's plain netlist. *Model* means the bit-by-bit C++ model of the 16-lane
bundle around the Verilated `gwafir_ctrl`, characterised from the schematics at the same corner; an
error rate from the model is an estimate. No figure is from an extracted layout of the project's own
blocks: none is drawn yet. Every lane figure is on codes trained on the model at that corner, with
both neighbours switching at the model's worst neighbour skew. A figure from another run (a hand
run, `make xtalk_tt`, the mixed lots, the sweep, the crossed corners) names that run and the cells
it was made on. The lane transient is 116 ns a corner: 76 ns for the PRBS, 128 bits compared at the
demux outputs after settling, 127 in the eye; then 40 ns of code steps (DR29, 56 bits compared). A
short transient proves no low error rate. To rerun one bench at one corner: `make bench B=BENCH
CORNER=C` (`signoff sim signoff/gwafir.toml BENCH --corner C`); the lane: `make lane CORNER=C`.
**Bold** marks a missed limit or budget (`doc/failures.md`, `signoff/pending`); — marks a figure
that no run has made.

## Pins of the lane (cells/lane.spice)

| pin | dir | what |
|---|---|---|
| pad_v, pad_l, pad_r, pad_ck | in | this lane's data pad, the left and right neighbours' pads, the forwarded clock's pad; each ends in a 50 ohm res_high_po termination to the supply of the lane that owns it |
| c4..c0, p4..p0, fl4..fl0, fr4..fr0 | in | tap codes, sign-magnitude (bit 4 = sign, 1 = negative): cursor, post-cursor, left FEXT, right FEXT; static CMOS from the registers |
| ld3..ld0 | in | delay-line load code (one UI after training) |
| cd4..cd0 | in | clock-delay code, shared by the bundle (largest step 26–39 ps over the corners, `clk_dly` bench) |
| t4..t0 | in | error-slicer threshold code, thp − thn = dLev (11.5 mV a step at tt, `ladder` bench) |
| vr3..vr0 | in | vref trim: vref moves by 10.7–11.8 mV a code, monotonic; 8 = the divider's own point (`vref_gen` bench) |
| ft1, ft0 | in | the FEXT paths' corner trim (DR23), 0..3, higher = faster: switched tail legs, PMOS load legs and, at ft 2 and 3, a degeneration step in every `fext_amp` (cells/fext_amp.spice); one code for the bundle, so this lane's two FEXT paths and the neighbours' paths of this lane's signal take it; the last two ports of `lane`, after vss |
| es | in | 1 reverses the error slicer's signal inputs (the '0' test of the offset loop, DR20): the slicer's preamp steers between a straight and a crossed signal pair |
| rstb | in | reset of the clock dividers and the demux, active low |
| w7..w0 | out | data word at 250 MHz, w0 oldest, w(2m) even samples (ck), w(2m+1) odd (ckb); w and e change just after ck250 rises |
| e3..e0 | out | error-slicer decisions, e(m) taken with w(2m) |
| ck125 | out | 125 MHz word clock for the controller |
| sump, sumn, vref | out | summing node and data reference (observation) |
| vdd_rx, vdd_ck, vdd_nb, vss | supply | receiver (with this lane's two FEXT paths, cr_diff and fext_amp); clock path; the neighbours' terminations, input stages and vref (not counted in this lane's energy, DR11); ground |

## Pins of the controller gwafir_ctrl (rtl/gwafir_ctrl.sv, 16 lanes)

Synthesisable SystemVerilog at 125 MHz (architecture sect. 4): 16 × `lane_ctrl` { `demux8to16`,
`prbs7_gen`, `prbs7_chk`, `sslms` (with a `reach_probe` a side) } + `dsearch` + `seq` + `reach_sched` + `regs`. Lane i's left neighbour is lane
i−1, its right lane i+1; lane 0 has no left and lane 15 no right, and their outer FEXT taps hold 0.
Every output comes straight from a register. Its Verilator `-Wall` lint and Yosys (`read_slang`)
synthesis ran in the build of the CI run of 0f185fc (`make -C rtl lint synth`): the lint printed
nothing and the synthesis holds no latch (its own check); no cell count or timing of it is
quoted here. Its OpenROAD flow (routing, slack at
the slow and fast corners) is not built: the `slack_setup`, `slack_hold` and `route_violations`
rows are unmeasured (`signoff/pending`).

| pin | dir | width | what |
|---|---|---|---|
| clk125 | in | 1 | word clock (`clk_buf`'s ck125) |
| clk250 | in | 1 | the demux's word clock; only the 8:16 input registers use it |
| rst_n | in | 1 | reset, asynchronous assert, synchronous release in each domain (one synchroniser a lane) |
| w | in | NL×8 | lane i: w[8i+7:8i], w[8i] oldest (the analog demux, 250 MHz) |
| e | in | NL×4 | lane i: e[4i+3:4i], e[4i+m] taken with w[8i+2m] |
| reg_we, reg_addr, reg_wdata | in | 1, 8, 16 | register port (clk125), registered on entry |
| reg_rdata | out | 16 | register read-back, two clk125 edges after the address |
| c, p, fl, fr | out | NL×5 each | lane i: [5i+4:5i], sign-magnitude, bit 4 = sign (1 = negative) |
| ld | out | NL×4 | delay-line load code |
| t | out | NL×5 | ladder (dLev) code |
| es | out | NL | error slicer's inputs reversed (the '0' test) |
| vr | out | NL×4 | vref trim, 8 = untrimmed |
| cd | out | 5 | clock delay, shared by the bundle; moves at most one code a word (DR5) |
| ft | out | 2 | the FEXT paths' corner trim, shared by the bundle; resets to 2, moves one code a word |
| unlocked | out | NL | lanes whose PRBS7 checker is not locked, flagged by number (DR8, DR24) |
| fext_reach, no_eye, timeout, done, fail | out | 1 each | flags (below) |
| state | out | 4 | sequencer state: 0 RESET, 1 CLK_SWEEP, 2 LEVEL, 3 LOAD_SEARCH, 4 FEXT, 5 FINAL, 6 CHECK, 7 DONE, 8 FAIL |

After reset: c, p, fl, fr, ld = 0, t = 16, vr = 8, cd = 16, ft = 2, es = 0, every lane unlocked,
flags 0, state RESET; training then starts by itself (CTRL.hold keeps it waiting). The `reset`
bench (Icarus, CI run of 0f185fc) checks 592 output bits after reset: 0 unknown.

## Training (rtl/seq.sv, rtl/sslms.sv, rtl/dsearch.sv, rtl/reach_probe.sv)

The sequencer trains every lane on PRBS7 from the far die, each step with a time-out in 125 MHz
words. The `training` row asks for error-free PRBS on all 16 lanes within 262,144 words at every
corner (model).

| step | what it sets | words (time-out) | words used at tt (model) |
|---|---|---|---|
| RESET | start codes: c = 13, p = fl = fr = 0, t = INIT.t (16), vr = INIT.vr (8), ld = 8, es = 0 (ft stays at its reset code 2 until the trim search); the checkers acquire | 64 | 128 (with the start of the sweep's walk) |
| CLK_SWEEP | cd walks to 0, then dwells 256 words at each of 32 codes; a lane passes a code when none of its words after a 32-word blank is unlocked or in error; cd goes to the centre of the widest passing run in the AND of the locked lanes' masks, both ends of the range counting as failures, no wrap (DR4), one code a word (DR5); a lane with no passing code is left out and flagged; no run → FAIL (`no_eye`) | 32 × 256 + 128 | 8,256 |
| LEVEL | c and p (SS-LMS on even '1' samples against +dLev), t (dLev on a 256-update mean of c: up below 12, down above 14, with half a code of hysteresis, DR7, DR21), vr (the offset loop: '0's tested with es = 1 against −dLev, DR15, DR20); es alternates every 32 words, the first 8 of each half skipped; ends once every lane's t and vr are at rest (after 4,096 words at least); vr then takes its mean over the last window | 32,768 (min 4,096) | 10,240 (ended at rest) |
| LOAD_SEARCH | ld: for each of the 16 codes, c and p adapt 4,096 words, then each lane counts both tails of its '1' level (4 × 512 words); the centre of the widest run at the least count | 16 × 6,144 + 64 | 98,304 |
| FEXT | first the trim search (rtl/dsearch.sv): ft = 0..3 in turn, one code a word; at each, c, p, fl, fr and dLev adapt 6,144 words, then, frozen, the error slicer counts the bundle's '1' samples beyond ±1 and ±2 ladder codes of dLev (4 × 512 words); the ft with the least count is kept (the lower on a tie). Then fl, fr: SS-LMS at the sampling phase the sweep chose, on the kept ft, the regressor the aggressor's transition at the boundaries either side of the sample, only where the victim's bit holds (DR12, DR23); a tap adapts only while its aggressor is locked (DR8); c, p and dLev keep adapting | 4 × (6,144 + 4 × 512 + 8) + 64, then 16,384 | 49,216 (search and taps) |
| FINAL | a second clock sweep on the trained codes (FEXT taps held through it and 64 words after) that keeps cd in the run of open codes that holds the first sweep's cd unless another run is wider by two codes or more, then c, p, fl, fr and dLev adapt at that phase and c and p take their means over the last 4,096 adapting words (no loop step lands after them); then, every loop frozen, the reach probe (below) tests the FEXT taps at both ends of the open run, and `fext_reach` is taken at its end | 8,192 + 16,384 + 9,216 (probe) | 33,856 |
| CHECK | codes frozen: 4,096 consecutive words with no lane in the window unlocked or in error | 4,096 (+ 64) | 4,058 |
| DONE / FAIL | rest there until a restart; FAIL keeps its cause | | DONE at 204,058 |

Words to DONE (`model.train_words`, the larger of the bundle's two trainings, at skew 0 and at
the worst skew; model, `model` bench of the CI run of 0f185fc): 226,567 at tt, 226,581 at
ss_hot, 226,575 at ff_cold, against 262,144 (the training at skew 0 was the longer at tt and
ss_hot, 204,058 and 202,707 words at the worst skew; at ff_cold the one at the worst skew, 214,284
at skew 0); every one ends DONE with 0 errors in 1,024 bits a lane on the final codes, and 0 errors
in CHECK's 32,768 bits of the victim. The words of each step at tt are read from that bench's
training trace (`training.dat`, the victim lane at the worst skew 0.6875 UI, DONE after 204,058
words; the trace is written every 64 words, so a step's words are to 64 words);
[training_tt.png](training_tt.png) plots it. LEVEL ended at rest after 10,240 of its 32,768 words
there; at its time-out it goes on when no lane is pinned at a rail (the SS-LMS medians wander a
code where the levels leave gaps; `rtl/seq.sv`).

The trim search does not find the best ft at every corner: it kept ft 0 at tt and ft 1 at ss_hot
and ff_cold (model, same run), where the model's responses of the same run leave the least FEXT
at ft 1, 3 and 1, as the `fext` bench did in the signoff run of e92c844 (schematic; the crosstalk
section below). The whole '1' level (1.5–2.7 mV rms) sits inside
one ladder code (10.7–11.5 mV), so the tail counts cannot resolve the spread between settings; the
rule's attempts are recorded in `rtl/dsearch.sv` (`signoff/pending`, `fext_trim`).

Loops (rtl/sslms.sv): sign-sign LMS with accumulate and dump (|acc| ≥ 32 moves c, p or vr one
code; ≥ 64 for the FEXT taps); codes saturate at ±15 and a saturated loop's push is dumped.

Flags: `fext_reach` (the reach probe's count, below), `no_eye` (no passing clock-delay run),
`timeout` (a step ran out of words, or LEVEL ended with a loop pinned at a rail), `unlocked[15:0]`
(lanes whose checker never locked; a lock needs PRBS7 weight, at least 64 ones and 32 transitions
in 127 bits, so a lane stuck at '0' stays unlocked, DR24), `done`, `fail`.

**The reach probe** (rtl/reach_probe.sv, rtl/reach_sched.sv; a change from the architecture's rule
of a tap at ±15 with 75% of its last 1,024 updates outward, which missed coupling twice beyond
reach). Reach is the tap's full scale over the FEXT's peak; the logic sees the FEXT only at its
sampling phase, through the taps' sign products. At the final phase the coupling does not show:
the clock sweeps place cd where the FEXT at the samples is small (on the characterised tt
responses with the coupling at twice the reach, the probe at the final phase passed 0 to 2 taps at
every skew and never raised the flag: RTL of 3849fac, by hand). So at the end of FINAL, every loop
frozen, cd walks one code a word to the lower end of the run of open codes that FINAL's sweep kept,
then to its upper end, and back. At each end every tap whose aggressor is locked and whose code is
not 0 is tested, one group (lane parity × side) at a time, so that no tested tap's victim or
aggressor moves with it: at its rail (the code's sign) it counts 256 updates, o_A of them towards
that rail; at 0 it counts 256 more, o_B towards the same rail; it passes when, at either end,
o_A ≥ 11/16 of them and o_B ≥ o_A + 1/16 of them (a residue is the aggressor's, so taking the tap
away leaves the push no smaller), and goes back to its trained code after each group. `fext_reach`
rises when 4 or more taps of the bundle pass; REACH_L, REACH_R and REACH_UND (below) say which
taps passed and which had a window not filled. The schedule takes at most 8,870 of the probe's 9,216
words; the training's steps and words are as before, and the codes it ends on too (the probe puts
every tap and cd back).

The logic bench (`signoff sim signoff/gwafir.toml logic --corner tt` by hand on 4973f22, and the
CI runs of 7620116 and 571915d, every case's output the same to the byte; model around the Verilated RTL;
every training of these cases ended DONE with 0 errors in 1,024 bits a lane, 22 cases, 0
failures, 7 listed misses):

| case | responses | FEXT through the victim's path | skews | `fext_reach` | passing taps at each skew (0 to 15/16 UI) |
|---|---|---|---|---|---|
| `reach_real` | characterised tt (`real_tt.txt`) | × 2 × 4.788 (twice the largest reach, every ft) | 16 | raised at 9: 4/16–8/16 and 10/16–13/16 UI (0.625 and 0.75 UI among them) | 0 2 1 2 7 9 9 6 11 3 5 5 4 4 0 0 |
| `within_real` | characterised tt | × 0.9 × 1.561 (0.9 of the smallest reach) | 16 | never | at most 1 |
| `reach` | tt with stand-in per-ft responses (`reach_tt.txt`) | × 2 × 0.941 | 0.75 UI | raised | 5 |
| `within_reach` | stand-in (`within_tt.txt`) | × 0.9 × 0.633 | 16 | never | 0 |

No other case raises it (at most 3 taps: `dr20_es_m8`, on the stand-in file at skew 0). The
flag is missed, and stays in the bench as listed misses of `reach_real`, at 0, 1/16, 2/16, 3/16,
9/16, 14/16 and 15/16 UI (0 to 3 taps). The margin is thin where it is raised: 4 taps against the
bound of 4 at 0.75 and 13/16 UI. On silicon the count's noise matters more than before: a share
over 256 updates spreads by 3.1% (σ), and the step of 1/16 between the two windows is 1.4 σ of
their difference (2.8 σ with the former single phase's windows of 1,024). On the characterised
ff_cold responses as they are (`real_ff_cold.txt`, 16 skews, by hand on 4973f22, all DONE
error-free) the flag rose at 2/16, 12/16 and 15/16 UI, where the training kept ft 3 and the
tap's reach is 0.76–0.78 (the coupling beyond reach at the trained trim), and at 3/16 UI with ft 1,
reach 1.49–1.52: a false flag (7 taps); on the characterised ss_hot responses (`real_ss_hot.txt`,
16 skews, the same runs; reach ≥ 2.5 at every ft) it never rose. One lane pair beyond reach alone cannot raise it (the bound needs four
taps). `signoff/pending`, `reach_probe_margin`.

## Registers (rtl/regs.sv)

16-bit registers, 8-bit address on the clk125 port. A write takes effect at the next edge after
it is registered; `reg_rdata` returns the register addressed two edges before. Reserved bits read
0; writes to read-only registers and to unused addresses are ignored, and unused addresses read 0.

| address | name | access | bits |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] restart: 1 restarts training from RESET (reads 0); [1] hold: the sequencer waits in RESET while set (reset 0); [2] manual: the codes come from the override registers and every loop and the sequencer stop (setting it first copies the live codes into the overrides); [6:4] tscale: every step's words divided by 2^tscale (the load search's and the trim search's windows too), the sweep's dwell excepted (tests only) |
| 0x01 | INIT | RW | [4:0] t at the start of training (reset 16); [11:8] vr at the start (reset 8) |
| 0x02 | STATUS | R | [3:0] state; [4] done; [5] fail; [6] timeout; [7] no_eye; [8] fext_reach; [10:9] ft; [15:11] cd |
| 0x03 | UNLOCKED | R | [15:0] lanes whose checker is not locked (frozen in FAIL) |
| 0x04 | WINDOW | R | last clock sweep: [4:0] centre; [10:5] width in codes |
| 0x05 | CD_MAN | RW | [4:0] cd in manual mode (cd walks there one code a word; reset 16); [9:8] ft in manual mode (ft walks there one code a word; reset 2); setting CTRL.manual copies the live cd and ft here |
| 0x06 | EXCL | R | [15:0] lanes left out of the last clock sweep (no passing code) |
| 0x07 | REACH_L | R | [15:0] lanes whose left FEXT tap the last reach probe found beyond reach |
| 0x08 | REACH_R | R | [15:0] the same for the right taps (`fext_reach` counts both, at FINAL's end) |
| 0x09 | REACH_UND | R | [15:0] lanes with a tap that had a window of the last reach probe not filled (its aggressor unlocked in it, or its slot or the probe's words ended first): that end passed nothing for it |
| 0x40 + 4i | LANE_i_TAPS | RW | [4:0] c, [9:5] p (sign-magnitude); reads [15] the lane's lock; a write sets the manual override |
| 0x41 + 4i | LANE_i_FEXT | RW | [4:0] fl, [9:5] fr (the edge lanes' outer taps read 0) |
| 0x42 + 4i | LANE_i_LEVEL | RW | [3:0] ld, [8:4] t, [12:9] vr, [13] es |
| 0x43 + 4i | LANE_i_ERRORS | R | bit errors counted while locked since CHECK began (saturating) |

Reads of lane registers return the live codes (the outputs of `gwafir_ctrl`). The unit bench
`tests/rtl/tb_regs.sv` (Icarus, `make test`) checks the map, the ft fields (reset 2, the manual
walk, STATUS [10:9]) and the reach registers' read-back after reset among them (its source read
here); it ran among the RTL unit benches of the CI run of 0f185fc (92 passed, 0 failed).

## Trained codes (victim lane 7; model, then the transistor lane)

Written by the model at each corner (`gwafir_model train`, the `codes.txt` of the `model` and
`lane` runs that the transistor lane reads, the same in both; CI run of 9c36ede). The model
characterises the corner, trains the bundle at skew 0, sweeps the neighbours' skew in 1/16 UI on
those codes with the FEXT taps at 0, and trains again at the skew of the lowest eye (the worst);
these are that training's codes.

| code | tt | ss_hot | ff_cold |
|---|---|---|---|
| c (cursor) | +13 | +13 | +13 |
| p (post-cursor) | −1 | −2 | −1 |
| fl, fr (FEXT taps) | +15, +15 | +4, +4 | +14, +15 |
| ld (delay-line load) | 2 | 3 | 4 |
| cd (clock delay) | 6 | 12 | 16 |
| ft (FEXT trim, the bundle's) | 0 | 2 | 0 |
| t (threshold, dLev) | 9 | 9 | 9 |
| vr (vref trim) | 7 | 5 | 8 |
| es (at rest) | 0 | 0 | 0 |
| worst neighbour skew, left / right | 0.75 / 0.75 UI | 0.6875 / 0.6875 UI | 0.6875 / 0.6875 UI |
| training at that skew | DONE, 222,490 words | DONE, 200,658 words | DONE, 212,240 words |

The codes are the same in the `model` and `lane` runs at each corner (their `codes.txt`). At tt
both FEXT taps train to their rail (+15) at ft 0, where the tap's reach is 4.02 (model); at
ff_cold fr trains to its rail and fl to +14 at ft 0, reach 2.15 against the 2 that DR23 asks
(below). In the CI run of 9c36ede no training of the six (skew 0 and the worst skew, three
corners) raised `fext_reach` or another flag (the `model` bench's `model.err`); in that of
7620116, on the same codes, the ff_cold training at skew 0 raised `fext_reach` (10 taps): it
trained ft 3, where the tap's reach is 0.70 (the coupling as characterised beyond reach at that
trim; the trim search's choice, `fext_trim`), while the worst-skew training, whose codes these
are, kept ft 0 (reach 2.15) and raised nothing. Against the CI run of 0b81bc1 (tt: p −2, fl +8,
fr +9, cd 21, ft 1; ss_hot: fl +6, fr +5, ld 5, cd 11, ft 1; ff_cold: ft 1) the codes moved with
the clock-delay table that the model characterises (clk_buf and the demux's clock buffers as
laid out); the training's end is a draw over slicer seeds and µV moves of the characterised
responses ([training_spread.md](training_spread.md), model): these are the codes of the bench's
own seed.

## Figures of the specification's rows, per corner

| row (figure) | limit | tt | ss_hot | ff_cold | run | source |
|---|---|---|---|---|---|---|
| prbs_tt, prbs (bit errors / bits compared) | 0 / ≥ 127 | 0 / 128 | 0 / 128 | 0 / 128 | lane | schematic (the kit cells as laid out), trained codes |
| prbs, summer extracted | 0 / ≥ 127 | — | — | — | lane | extracted (no layout yet) |
| eye_height (summing-node eye, both phases, 127 bits) | ≥ 120 mV, extracted | 205.7 mV | 185.4 mV | 220.1 mV | lane | schematic |
| eye_width | ≥ 0.55 UI, extracted | 0.956 UI | 0.960 UI | 0.988 UI | lane | schematic |
| eye rows, summer extracted | as above | — | — | — | lane | extracted (no layout yet) |
| energy (driver + receiver + clock path) | ≤ 55 pJ/bit, tt | 45.22 pJ/bit | 37.57 pJ/bit | 57.56 pJ/bit | lane | schematic |
| model_agreement (model_eye_error_pct: the model's eye on the same codes, skew and bits against the transistor eye) | ≤ 20% | 3.71% (213.4 mV) | 1.44% (188.1 mV) | 3.46% (227.8 mV) | lane | model against schematic |
| dr29_step_errors, dr29_step_bits (bit errors / bits compared in the code steps' windows) | 0 / ≥ 48 | 0 / 56 | 0 / 56 | 0 / 56 | lane | schematic (below, *Code steps*) |
| mult_monotonic (nonmonotonic_steps, each tap, others at 0 and +15) | 0 | 0 | 0 | 0 | mult | schematic |
| mult_linearity (linearity_error_pct, others at 0 / +15) | ≤ 5%, extracted | 0.050 / 0.055% | 0.068 / 0.077% | 0.087 / 0.088% | mult | schematic |
| mult_monotonic_mismatch, mult_linearity_mismatch (20 samples) | 0; ≤ 5% | 0; 0.374% worst (sample 10) | | | mult | schematic |
| dr30_sum_offset (the summing node's DC offset at the trained codes c +13, p −1, fl +8, fr +14, every input at one CM; 20 samples) | mean ± 3σ within ±7.5 mV | **mean +2.13, σ 10.20: −28.48 / +32.74 mV** | | | mult | schematic |
| sum_offset_level_mv (the same at LEVEL's codes, c +13; feeds no row) | | mean +1.68, σ 6.38 mV, worst +14.8 mV | | | mult | schematic |
| mult rows, summer extracted | as above | — | — | — | mult | extracted (no layout yet) |
| summer_bw (bw_ghz, all codes +15) | ≥ 1.4 GHz, extracted | 2.05 GHz | 1.75 GHz | 2.38 GHz | summer | schematic |
| summer_bw, extracted | ≥ 1.4 GHz | — | — | — | summer | extracted (no layout yet) |
| mult_current (mult_supply_max_ma: a multiplier's supply increment from code 0 to +15, the others at +15; the four taps alike) | ≤ 2 mA | 1.46 mA | 1.18 mA | 1.83 mA | summer | schematic |
| xtalk_eye (xtalk_eye_pct) | ≥ 80% | 94.33% | 99.86% | 96.13% | model | model, 127 bits |
| training (train_words) | ≤ 262,144 | 226,570 | 200,658 | 226,572 | model | model |
| ber_estimate (log10_ber) | ≤ −12 (stretch) | −337.8 | −311.0 | −370.9 | model | model, an estimate (below) |
| long_trace (errors_50mm) | 0 (stretch) | not printed | not printed | not printed | model | the parameter file has no 50 mm responses |
| logic_bench, logic_cases (failures, cases) | 0; ≥ 3 | 0; 22 (7 listed misses; CI runs of 7620116 and 571915d) | | | logic | model around the Verilated RTL |
| logic_post_tap (failed cases of the post tap's training cases: normal training on tt's set, the FEXT trim cases on the characterised ss_hot and ff_cold sets) | 0 | 0 of 3 | | | logic_post | model around the Verilated RTL |
| reset_unknown, reset_checked | 0; ≥ 1 | 0; 592 | | | reset | Icarus |
| slack_setup, slack_hold (ns), route_violations | ≥ 0; ≥ 0; 0 | not run | | | flow | no flow script yet |

Rows that run once (logic, logic_post, reset, flow; the mismatch rows at tt) fill the tt column
only. The `dr30_sum_offset` row's mean and σ are those of the 20 samples' `sum_offset_trained_mv`
(each sample's run.log; σ with n − 1), which give the row's −28.48 / +32.74 mV in `values.csv`;
at the nominal tt, ss_hot and ff_cold (no mismatch) the bench prints 0.0 mV, and its own
known-answer check (`sum_offset_check_mv`) 3.7 mV. The rows that ask for the summer extracted are
read by signoff on the schematic (its table says "met on the schematic"); they are not met as the
specification asks until the summer is drawn and extracted. The DR rows of that run are in the
lane, crosstalk and block tables below: missed are `dr23_fext_left` (57.19% at tt, 54.30% at
ss_hot), read from the model at the trained ft, `cr_tau_lo` (17.2 ps at ff_cold), `tx_edge` (85.1
ps at ss_hot) and `dr30_sum_offset` (−28.48 / +32.74 mV at tt); not measured are `long_trace`,
`slack_setup`, `slack_hold` and `route_violations`; every other row of the run is met, among them
`dr23_tap_reach` (4.02 / 2.97 / 2.15 at the trained ft, 1.367 at ff_cold in the CI run of 0b81bc1,
which trained ft 1 there) and the demux's on the lane's clock path, `demux_path_errors` and
`demux_path_bits` (0 of 128 at each corner; below, *Blocks*).

**The error-rate estimate.** `log10_ber` is the model's statistical eye of the victim on its
trained codes at the worst skew, with Gaussian noise of 2 mV rms at the summing node and Gaussian
jitter of 8 ps rms on the sampling instant, the slicer offsets of the model's fixed-seed draw (σ =
8 mV a slicer, untrimmed) and its threshold table. With a margin of 91–112 mV (model, same run) against 2 mV of
noise, the Gaussian tails give rates far below 1e−12 at every corner; the figure says only that
these two terms do not close the eye. It is an estimate: it holds no supply noise, no
deterministic jitter beyond the model's clock table, and no other lanes' noise.

## The lane (bench `lane`, benches/lane.sh)

PRBS7 through the SST driver, the coupled 25 mm channel (3.0 dB at 1 GHz, FEXT 9.9%, Rdc
22 ohm; `make channel`) and the pads; both neighbours switching (PRBS7 at other phases, 50 ohm,
40 ps edges), their edges timed at the TX pads with the victim's and then skewed by the model's
worst skew (DR12); forwarded clock; the trained codes above. Bits are compared at the demux
outputs after a lag search; the eye, the margin, the energy and the levels are taken over one
PRBS7 period (127 UI). Schematic (the kit cells as laid out), `lane` bench of the CI run of
9c36ede (its sources are B sources with no breakpoints, the solver bypasses devices, caps the step
at 15 ps and shunts every node to ground through 1 Gohm for the operating point, each judged
against a reference run in `benches/lane.sp`).

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| eye margin about the data slicers' threshold at their sampling instants, smaller side (DR14) | ≥ 60 mV | 101.0 mV | 91.7 mV | 93.0 mV |
| margin of '1's / '0's; of even / odd samples | | 102.5 / 101.0; 102.7 / 101.0 mV | 92.8 / 91.7; 91.9 / 91.7 mV | 93.0 / 99.6; 102.1 / 93.0 mV |
| sampling instant in the two-UI fold, even / odd (ps) | | 745 / 240 | 358 / 843 | 648 / 219 |
| eye's best phase (ps) | | 254 | 386 | 190 |
| vref against the pad's loaded mid-level, trained vr (DR2) | ±25 mV | −13.1 mV | −23.2 mV | −14.1 mV |
| pad levels '1' / '0' / mid (V) | | 1.947 / 0.919 / 1.428 | 1.857 / 0.845 / 1.345 | 2.036 / 0.998 / 1.512 |
| summing-node CM at the trained codes (DR1) | vcms ±50 mV | 1.341 V | 1.284 V | 1.404 V |
| victim's TX delay, bench / the model's | | 185.8 / 192.1 ps | 218.5 / 237.7 ps | 146.0 / 146.3 ps |
| neighbours' skew (the model's worst) | | 0.75 UI | 0.6875 UI | 0.6875 UI |
| model's eye on the same codes and skew, 127 bits | | 213.4 mV | 188.1 mV | 227.8 mV |
| code steps (DR29): bit errors / bits compared | 0 / ≥ 48 | 0 / 56 | 0 / 56 | 0 / 56 |
| CPU time of the whole bench (characterisation, training, lane transient with the code steps; its processes' user and system time, `tools/ci_time`) | ≤ 12 min (architecture) | **18.8 min** | **15.9 min** | **25.2 min** |
| wall time of the whole bench (the same runs) | chain ≤ 20 min (DR27) | 18.9 min | 16.3 min | **24.2 min** |

The channel's figures are from its own bench (`make channel`), not a bench of the CI run. At
ss_hot the vref offset (−23.2 mV, −19.5 in the CI run of 0b81bc1 on its codes) is the corner's
nearest to the ±25 mV of DR2. The bench's times are `tools/ci_time`'s (`build/ci/table.txt`) on the
8 cores that the whole CI run shared (load mean 7.6); against the CI run of 3e6d927 on the same
machine (1,007 / 877 / 1,193 s of wall) the bench took 12-22% longer at each corner: the kit cells'
extractions in the demux and clk_buf, the demux's larger cell count, and at ff_cold its operating
point, which Newton iteration, gmin stepping and source stepping miss on these codes and
ngspice's transient operating point reaches (~120 CPU-s with the shunts; `benches/lane.sp`).

The summing-node eye at tt is plotted in [eye_tt.png](eye_tt.png): the tt `lane` run of the CI
run of 0f185fc (not replotted since), 127 bits; the sampling instants are not marked on it. The
summer is the schematic at every corner here: the rows ask for it extracted, which waits for its
layout.

## Code steps (DR29)

After the 128 compared bits, the lane bench moves the codes as the logic's registers move them,
with the same PRBS7 running on (benches/lane.sh): each code pin is driven as a register's output,
a 50 ps edge through 2 kohm, and `mult_bit` switches make-before-break, ordered by two RC delays of
~3 / 4 / 2 ns at tt / ss_hot / ff_cold (cells/mult.spice). Each step's window runs from its step to
the next one's: bits are compared at the demux outputs at the lag of the 128 compared bits, the
margin is taken at the sampling instants, and the summing node's CM on its 2 ns running mean
against the mean of the 4 ns before the step (back within 10 mV, held 1 ns, inside the window).

| step (window) | what moves | bits compared | bit errors | margin, tt / ss_hot / ff_cold (mV) |
|---|---|---|---|---|
| a (76 ns, 8 ns) | cursor one code from its trained value: 13 → 14 at each corner | 16 | 0 / 0 / 0 | 105.1 / 96.6 / 110.6 |
| p (84 ns, 8 ns; preparation, not a move the logic makes: printed, not in the row) | cursor to 7 and fl to +15 at once | 16 | 0 / 0 / 0 | 59.3 / 99.7 / 59.7 |
| b (92 ns, 10 ns) | cursor 7 → 8 (the carry through every magnitude bit; fl at +15) | 16 | 0 / 0 / 0 | 56.6 / 24.9 / 60.5 |
| c (102 ns, 14 ns to the run's end) | fl +15 → 0 (the reach probe's step; cursor at 8) | 24 | 0 / 0 / 0 | 64.2 / 39.8 / 66.5 |
| rows `dr29_step_bits`, `dr29_step_errors` (a, b and c at each corner; limits ≥ 48, 0) | | 56 | 0 / 0 / 0 | |

Schematic, `lane` bench of the CI run of 9c36ede; margins over 16 / 16 / 20 / 25 samples (a / p /
b / c). No decision went wrong in any window at any corner; the least margin is 24.9 mV (ss_hot,
cursor 7 → 8; 31.1 mV in the CI run of 0b81bc1 on its codes).

The CM through the steps (the largest distance of its 2 ns mean from the mean of the 4 ns before
the step; the bench prints it for a, b and c, and the settling time where the CM is back within 10
mV, held 1 ns, inside the window), tt / ss_hot / ff_cold: a 19.1 / 18.1 / 24.6 mV (back in 3.9 ns
at ff_cold; at tt and ss_hot not inside its 8 ns window), b 127.7 / 121.7 / 143.8 mV, c 97.4 /
136.6 / 103.0 mV, neither back inside its window; the CM's own wander over the compared bits, with
no step: 13.5 / 20.3 / 10.5 mV. The windows were cut to the switching and the CM's peak (40 ns in
all, 84 ns before) for CI's time, so the CMFB's slow return after the cursor's carry and fl's 15
units is not waited for (`signoff/pending`, `dr29_cm_settle`, holds the longer windows' figures:
by hand on older cells, 7 → 8 −63.2 / −46.2 / −67.5 mV and fl +15 → 0 +58.0 / +51.1 / +71.2 mV).

## The model (bench `model`)

At each corner the bench characterises the lane's blocks on the schematic (delay line, the step
responses, the FEXT paths' at each of the four ft codes, DC levels, vref trim, the four
multipliers' 31-code tables, ladder, clock-delay table, slicer aperture), checks the model's
responses against one transistor front-end transient of a PRBS7 pattern, and trains on the model.
Figures: model, `model` bench of the CI run of 9c36ede (the characterisation's step runs with
trtol 1, a 100 ps step cap and source-stepped operating points).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| front-end fit: rms error over rms signal (row ≤ 10%); peak error | 2.59%; 7.7 mV | 3.21%; 9.6 mV | 2.59%; 11.3 mV |
| train_words (DONE; the larger of the trainings at skew 0 and at the worst skew) | 226,570 | 200,658 | 226,572 |
| CHECK on the victim: errors / bits | 0 / 32,768 | 0 / 32,768 | 0 / 32,768 |
| worst neighbour skew | 0.75 UI | 0.6875 UI | 0.6875 UI |
| eye height over the skew sweep (FEXT taps 0, codes of skew 0): best / worst | 226.3 / 203.5 mV | 189.0 / 172.0 mV | 233.5 / 215.6 mV |
| eye at the worst skew, quiet / uncancelled / cancelled (127 bits) | 226.2 / 204.1 / 213.4 mV | 188.4 / 172.5 / 188.1 mV | 236.9 / 214.9 / 227.8 mV |
| widths, quiet / uncancelled / cancelled | 0.990 / 0.990 / 0.930 UI | 0.960 / 0.960 / 0.960 UI | 1.000 / 0.980 / 0.980 UI |
| xtalk_eye_pct (cancelled over quiet); uncancelled over quiet | 94.33%; 90.23% | 99.86%; 91.59% | 96.13%; 90.71% |
| margin about the data slicers' threshold at the trained phase | 104.9 mV | 90.7 mV | 111.5 mV |
| log10_ber (estimate: 2 mV rms noise, 8 ps rms jitter) | −337.8 | −311.0 | −370.9 |
| characterisation CPU time (the architecture gives the whole model bench, training included, ≤ 240 s a corner) | **258.1 s** | **251.7 s** | **425.9 s** |
| the whole bench: wall / CPU (`tools/ci_time`) | 222 s / 275 s | 210 s / 267 s | 331 s / 443 s |

The eyes at tt are plotted in [xtalk_eye_tt.png](xtalk_eye_tt.png) (from the tt `model` run of
the CI run of 0f185fc, not replotted since). The 50 mm trace (`long_trace`) is not printed: the
parameter files hold no 50 mm responses.

## Crosstalk and the canceller (DR12, DR23)

Two measurements of the FEXT tap against the FEXT. The `fext` bench (schematic) steps the left
aggressor once and compares the FEXT at the summing node (cursor +15) with the left tap's answer
(fl = +15) through the neighbour's rx_in, cr_diff and fext_amp, at each trim code ft; no row reads
it now, so the CI run of 0f185fc did not run it, and its figures below are from the signoff run of
e92c844 (the same cells), whose DR23 rows read it at the ft that leaves the least FEXT (the
bench's `best_ft`). The model compares its responses h_f and h_x, characterised from the same
schematics at each ft, at the trained cursor code, and reports them at the ft the logic trained
(the worse side for the FEXT left, the smaller for the reach); the DR23 rows read it there (since
ddd98cd). Model figures: `model` bench of the CI run of 9c36ede.

| figure | goal | tt | ss_hot | ff_cold | run | source |
|---|---|---|---|---|---|---|
| FEXT at the summing node, peak / rms (mV) | | 12.07 / 2.68 | 8.44 / 1.99 | 14.25 / 3.29 | fext (e92c844) | schematic |
| full-scale tap peak over FEXT peak, at the bench's best ft | ≥ 2 | 2.37 (ft 1) | 2.09 (ft 3) | **1.36** (ft 1) | fext (e92c844) | schematic |
| FEXT rms left after the best code, at the bench's best ft (%) | ≤ 50 | **51.9** (ft 1) | **53.4** (ft 3) | 47.1 (ft 1) | fext (e92c844) | schematic |
| trim ft the logic trained | | 0 | 2 | 0 | model | model |
| dr23_tap_reach: reach at the trained ft, left / right (the row: the smaller) | ≥ 2 | 4.027 / 4.021 | 3.013 / 2.973 | 2.145 / 2.162 | model | model |
| dr23_fext_left: FEXT rms left at the trained ft, left / right (%; the row: the worse) | ≤ 50 | **56.8 / 57.2** | **53.9 / 54.3** | 44.8 / 44.8 | model | model |
| tap's lag at the trained ft, left / right (ps) | | 50 / 50 | 40 / 45 | 30 / 30 | model | model |
| FEXT rms (mV) left / right | | 2.91 / 2.94 | 2.31 / 2.37 | 3.61 / 3.62 | model | model |
| best rms code; best code at the sampling phase (left, right); trained fl, fr | | 3; 12, 13; +15, +15 | 3; 4, 4; +4, +4 | 5; 15, 15; +14, +15 | model | model |
| worst neighbour skew (UI) | | 0.75 | 0.6875 | 0.6875 | model | model |
| eye at the worst skew: quiet / uncancelled / cancelled (mV) | cancelled ≥ 80% of quiet | 226.2 / 204.1 / 213.4 | 188.4 / 172.5 / 188.1 | 236.9 / 214.9 / 227.8 | model | model |

Each trim code (`fext` bench of the signoff run of e92c844, schematic: reach; tap lag in ps; FEXT rms left after the best code
in %; left if the tap were advanced by its lag in %; the best code):

| ft | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 3.59; 56.9; 63.4; 14.6; 3.1 | 5.59; 91.1; 86.0; 27.9; 1.3 | 2.09; 35.8; 51.1; 30.7; 6.6 |
| 1 | 2.37; 38.7; 51.9; 23.0; 5.5 | 3.80; 64.2; 70.9; 18.1; 2.7 | 1.36; 22.8; 47.1; 38.0; 11.0 |
| 2 | 1.82; 24.8; 55.1; 46.1; 6.9 | 2.98; 48.5; 59.7; 21.7; 3.9 | 1.04; 10.2; 60.3; 59.0; 13.3 |
| 3 | 1.27; 18.0; 54.5; 49.7; 10.1 | 2.09; 39.3; 53.4; 25.6; 6.0 | 0.73; 4.8; 64.5; 64.3; 15 |

The same from the model (`model` bench of the CI run of 9c36ede, as in that of 0b81bc1; each ft: the smaller reach; lag
in ps, left / right where they differ; the worse side's FEXT left in %):

| ft | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 4.02; 50; 57.2 | 5.92; 85 / 90; 77.0 | 2.15; 30; 44.8 |
| 1 | 2.62; 35; 45.8 | 3.89; 60; 62.7 | 1.37; 15; 41.1 |
| 2 | 1.97; 20; 53.1 | 2.97; 40 / 45; 54.3 | 1.01; 5; 57.6 |
| 3 | 1.37; 10; 53.8 | 2.08; 35; 49.7 | 0.70; −5; 60.9 |

The `fext` bench's best ft (the least left, signoff run of e92c844, older cells) was 1, 3 and 1;
the model's is the same. Each corner has an ft that meets both DR23 goals (tt ft 1: reach 2.62,
45.8% left; ss_hot ft 3: 2.08, 49.7%; ff_cold ft 0: 2.15, 44.8%), but no one ft does at every
corner, and the `fext` bench on its older cells left over 50% at tt and ss_hot at every ft. The tap
comes late at the slow codes: its delay follows the resistor × MIM corner while the channel's does
not; the faster codes trade the stages' gain (so the reach) for speed. The trim search trained ft
0, 2 and 0: at ff_cold that meets both goals; at tt it leaves 57.2% where ft 1 leaves 45.8%, and
at ss_hot 54.3% where ft 3 leaves 49.7% (`signoff/pending`: `dr23_fext_left`, `fext_trim`). The
CI run of 0b81bc1 trained ft 1 at every corner (62.7% left at ss_hot, reach 1.367 at ff_cold).

Yet the training, which serves the sampled value, recovers 42% (tt), 98% (ss_hot) and 58%
(ff_cold) of the eye height that FEXT costs at the worst skew (model, same run). At tt the
cancelled eye is 0.06 UI narrower than the uncancelled one (0.930 against 0.990 UI).

**One transistor run at tt** (older cells and codes: the three cases of `make xtalk_tt`: the `lane` bench of the CI run of
0f185fc on its trained codes (c +13, p −1, fl +8, fr +14, ld 4, cd 6, ft 0, t 8, vr 7) at the worst
skew 0.6875 UI, then, run by hand on the same commit, codes and skew, fl = fr = 0, and the
neighbours held at '1'; schematic, 128 bits compared each):

| case | bit errors | eye height (best phase) | eye width | margin about the threshold |
|---|---|---|---|---|
| neighbours quiet | 0 of 128 | 203.0 mV | 0.988 UI | 95.5 mV |
| switching, FEXT taps 0 (uncancelled) | 0 of 128 | 190.3 mV (93.7% of quiet) | 0.988 UI | 83.5 mV |
| switching, trained taps fl +8, fr +14 (cancelled) | 0 of 128 | 188.7 mV (93.0% of quiet) | 0.984 UI | 91.1 mV |

At the data slicers' sampling instants (240 and 236 ps in the fold), where the FEXT taps train, the
trained taps recover 7.6 of the 12.0 mV of margin that FEXT costs (37% of the loss left, within
DR23's half). On the eye height at its best phase (310, 346 and 230 ps in the fold for the three
cases) they recover nothing: the cancelled eye is 1.6 mV below the uncancelled one (112% of the
12.7 mV loss left; the model at tt on the same codes: 37% left). The taps' response lags the FEXT
(55 ps at ft 0, model), so what they remove at the samples they add at other phases. Energy: 44.04
/ 42.11 / 44.10 pJ/bit (the FEXT multipliers at code 0 draw less). The model's quiet eye holds the
neighbours at '0', the transistor run at '1'. On the cells and lane deck of 0e3483f (PWL sources,
20 ps steps; codes fl +7, fr +15, ld 2) the same cases gave 203.8 / 189.9 / 187.0 mV and 95.4 /
83.3 / 90.9 mV; before the trim (cells of 84a1382) 203.6 / 188.1 / 192.9 mV and 95.5 / 82.5 / 93.5
mV. (`signoff/pending`, `dr23_eye_loss`.)

## Blocks (schematic; tt / ss_hot / ff_cold; block benches of the CI run of 9c36ede)

| block | figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|---|
| sst_drv | Rout pull-down / pull-up (ohm) | 49.95 / 49.96 | 60.06 / 59.23 | 41.33 / 41.95 | 41.0–60.5 |
| sst_drv | 20–80% edge at the TX pad (ps) | 55.9 | **85.1** | 38.1 | ≤ 80 |
| sst_drv | supply current, 50% ones (mA) | 2.18 | 2.28 | 2.06 | |
| rx_term | Rt (ohm) | 49.98 | 59.47 | 41.93 | 41.0–60.5 |
| vref_gen | vref at vr = 8 (V); against the computed mid-level (mV) | 1.419; +3.7 | 1.350; +13.2 | 1.488; −8.2 | ±25 mV |
| vref_gen | trim below / above vr = 8 (mV); largest step (mV); steps that do not rise | −89.9 / +78.7; 11.24; 0 | −85.4 / +74.7; 10.68; 0 | −94.4 / +82.6; 11.80; 0 | ≤ −75 / ≥ +65; ≤ 12; 0 |
| vref_gen | settling from power-up, worst code (ns) | 459 | 584 | 351 | < 1000 |
| rx_in | bandwidth into its loads: the lower of the first −3 dB crossing and the one pole that loses as much at 1 GHz (GHz; DR6) | 3.25 | 2.75 | 3.87 | ≥ 2.5 |
| rx_in | gain, output CM (V) | 0.655, 1.398 | 0.657, 1.352 | 0.651, 1.447 | CM 1.30–1.50 |
| rx_in | current (mA) | 2.84 | 2.14 | 3.72 | ≤ 3 (tt) |
| cr_diff | time constant into fext_amp at ft 0; at ft 3 (ps) | 22.3; 24.8 | 28.8; 31.8 | **17.2**; 19.1 | 20–40 |
| cr_diff | output CM (V); input (fF) | 1.371; 43.1 | 1.323; 48.2 | 1.421; 37.6 | |
| fext_amp | gain at 1 GHz at ft 0 / 1 / 2 / 3 (`fext_amp` bench by hand, recorded in cells/fext_amp.spice: not run in the CI run, no row reads it) | 3.53 / 1.98 / 1.27 / 0.83 | 3.44 / 1.97 / 1.40 / 0.91 | not recorded | |
| fext_amp | current, one path of two stages, at ft 0 / 1 / 2 / 3 (mA; the same hand runs) | 2.73 / 4.61 / 5.24 / 7.07 | 2.06 / 3.47 / 3.93 / 5.27 | 3.57 / 6.04 / 6.87 / 9.30 | |
| fext_amp | output CM at ft 0 / 3 (V); input at ft 0 / 3 (fF a side) (the same hand runs) | 1.41 / 1.45; 31 / 23 | 1.36 / 1.40; 32 / — | 1.46 / 1.49; 30 / — | |
| dly_line | delay at ld 0 / 15 (ps) | 369.4 / 663.6 | 441.6 / 786.8 | 305.3 / 550.1 | ld 0 ≤ 470 at ss_hot, ld 15 ≥ 530 at ff_cold |
| dly_line | current (mA), swing (mV pp) | 2.79, 459 | 2.11, 429 | 3.67, 456 | ≤ 4 mA |
| mult | nonmonotonic steps; linearity error (%) (each tap, others at 0 / +15) | 0; 0.050 / 0.055 | 0; 0.068 / 0.077 | 0; 0.087 / 0.088 | 0; ≤ 5 |
| mult | mismatch, 20 samples at tt: steps; worst linearity (%) | 0; 0.374 | | | 0; ≤ 5 (goal 2.5) |
| mult | summing node's DC offset, 20 samples at tt, trained codes: mean, σ; mean ± 3σ (mV; DR30) | +2.13, 10.20; **−28.48 / +32.74** | | | ±7.5 |
| mult | the same at LEVEL's codes (c +13): mean, σ; worst sample (mV) | +1.68, 6.38; +14.8 | | | |
| summer | bandwidth at all +15 (GHz) | 2.05 | 1.75 | 2.38 | ≥ 1.4 extracted; ≥ 1.71 on the schematic at ss_hot (DR22) |
| summer | cursor gain at +15: the bench's figure; small-signal DC / full swing (`cursor_gain_dc_15` / `cursor_gain_fs_15`) | 0.587; 0.587 / 0.563 | 0.541; 0.541 / 0.510 | 0.598; 0.598 / 0.579 | target ~0.8–1 |
| summer | each multiplier's supply increment from code 0 to +15, the others at +15 (mA; c, p, fl, fr alike; row `mult_current`) | 1.46 | 1.18 | 1.83 | ≤ 2 |
| summer | worst CM distance from vcms (mV; all +15 / all 0 / cursor +14 alone: V) | 10.6 (1.344 / 1.361 / 1.356) | 15.8 (1.275 / 1.298 / 1.290) | 7.7 (1.411 / 1.425 / 1.422) | ≤ 50 |
| summer | supply current at all +15 / all 0 (mA) | 8.16 / 2.33 | 6.58 / 1.83 | 10.26 / 2.95 | |
| slicer | clock to q at 5 mV (ps) | 181 | 242 | 137 | ≤ 250 |
| slicer | kickback at the summing node, single-ended (mV) | 0.55 | 0.42 | 0.69 | ≤ 10 |
| slicer | decides ±5 mV and thresholded inputs; with es = 1 on the reversed input | 1; 1 | 1; 1 | 1; 1 | 1; 1 |
| slicer | input (fF a side at 1 GHz), current (mA a slicer) | 25.7, 0.64 | 26.2, 0.54 | 25.9, 0.77 | |
| slicer | offset sigma, 20 samples, untrimmed (mV); left between the es tests (mV, sigma) | 7.52 (mean −1.4); 2.22 | | | ≤ 8 (DR18) |
| ladder | range (mV), step (mV), current (mA) | 357, 11.5, 0.20 | 333, 10.7, 0.16 | 380, 12.3, 0.25 | ≥ 300, monotonic |
| clk_rx | duty error (%), with the pad moved 75 mV (%) | 0.08, 0.08 | 0.01, 0.02 | 0.13, 0.13 | ≤ 3 |
| clk_rx | current (mA) | 0.48 | 0.35 | 0.63 | |
| clk_dly | range (ps), largest step (ps) | 979, 32.1 | 1145, 38.9 | 800.7, 25.98 | ≥ 800; ≤ 26 at ff_cold |
| clk_dly | current (mA) | 4.58 | 3.49 | 5.99 | |
| clk_buf | ck duty error (%), ck/ckb skew (ps) | 0.05, 0.63 | 0.27, 2.70 | 0.37, 3.98 | ≤ 3; ≤ 10 |
| clk_buf | shortest ck pulse on a 26 ps input phase step (ps) | 474 | 471 | 470 | ≥ 400 |
| clk_buf | dividers after reset (periods 2 / 4 / 8 ns); ck125 after ck (ps) | 1; 648 | 1; 901 | 1; 505 | 1 |
| clk_buf | current (mA) | 2.01 | 1.85 | 2.24 | |
| demux | bit order errors; setup / hold margin (ps) | 0; 250 / 350 | 0; 250 / 262.5 | 0; 250 / 350 | 0; ≥ 50 |
| demux | current (mA) | 1.36 | 1.26 | 1.43 | |
| demux_path (the demux on the lane's clock path and slicers) | PRBS7 bits wrong / compared at the words | 0 / 128 | 0 / 128 | 0 / 128 | 0 / ≥ 127 |

The mult bench's offset at the nominal corners (no mismatch) is 0.0 mV; its mean and σ above are
those of the 20 samples' `run.log` figures (σ with n − 1), which give the row's −28.48 / +32.74 mV
in `values.csv`. Against the older CI run of 0f185fc (cells before mult's replica-unit loop and
`mult_bit`'s ordered switches): the summer's bandwidth fell 2.25 / 1.93 / 2.57 → 2.05 / 1.75 /
2.38 GHz, its cursor gain rose 0.548 / 0.494 / 0.568 → 0.587 / 0.541 / 0.598, the multipliers'
linearity error fell (0.081 / 0.096 / 0.131% → 0.055 / 0.077 / 0.088%, worst in mismatch 1.11 →
0.374%), rx_in's bandwidth into its loads fell 3.35 / 2.83 / 4.00 → 3.25 / 2.75 / 3.87 GHz; the
other blocks' figures read the same to the printed digit. The fext_amp figures are not from
the CI run: its bench is run by hand and its record is the comment of cells/fext_amp.spice (tt and
ss_hot gains, currents at every corner; cells of the signoff run of e92c844); ff_cold's gain at
each ft and the input load at ss_hot and ff_cold are not recorded there.

**The demux and clk_buf.** Both are of kit standard cells (sky130_fd_sc_hd), simulated from the
cells' extracted layouts (junction areas and cell wiring; capacitance only): schematic figures. The demux samples qe
and qx on ckbi and qo on cki in the middle of their windows, carries the ckbi samples into the cki
chains through latches transparent while cki is high, and loads its word register of plain flops
on three clock gates once every four cycles (cells/demux.spice): w(2m) is qe's bit kc − 6 + m for
the loading ck edge kc. Its internal timing, by hand on the demux of 9c36ede (the demux bench's
circuit, nominal run; tt / ss_hot / ff_cold / ss, 1.71 V, −40 °C): the gated clocks 228 / 309 /
174 / 329 ps after cki; from the last gated clock edge to the first chain output that moves 173 /
261 / 116 / 268 ps (the word's hold race); ldq in 546 / 361 / 664 / 332 ps before the clock gates'
cki edge; ldn settled 594 / 379 / 734 / 332 ps before the cki edge that samples it and moving 278
/ 471 / 168 / 426 ps after it; e0q in 737 / 577 / 830 / 515 ps before cki falls and closes its
latch. clk_buf's ÷4 and ÷8 are twisted rings of flops, so that no gate sits between two flops, and
ck125 leaves on buf_8. The `demux_path` bench drives the demux through the lane's clock path (the
forwarded clock through the channel's clock trace, rx_term, clk_rx, clk_dly at cd 16, clk_buf) and
the lane's three slicers fed PRBS7 at ±100 mV through 420 ohm; it compares the words on ck250's
falling edge with `prbs_compare`, and the slicers' outputs too (0 of 128 wrong at each corner), so
that a wrong word is the demux's.

## The summing node at DC (DR28, DR30) and the multipliers' current

The summer holds its summing node at vcms with RL to VDD, a degenerated NMOS sink a side under a
slow CMFB, and each multiplier unit's own PMOS bleed (cells/summer.spice, cells/mult.spice). Since
the review after the logic and the model, each bleed (L = 0.5, three fingers of W = 1.5) sits on a
res_high_po source resistor and mirrors a whole replica unit (its input device, degeneration and
bleed), whose cascode carries only the replica's standing current into a one-finger diode (cells
of 3d7d7cc): the bleed's share of a unit's current is 0.754–0.783 over the 24 sweep, hot and locked
corners (tt 0.776, ss_hot 0.777, ff_cold 0.772, s_fs_hot 0.782, s_sf_hot 0.759; operating points,
schematic). Before: 0.82–0.84 at the locked corners and 0.93 at fs hot (the first cut), then
0.73–0.77 with a degenerated 3:4 mirror (cells of 5b7fc00 and 1ffe21b), which fell to 0.68 at the
sf corners and took the CM at all +15 up to 161.5 mV off vcms there. RL (w = 8, l = 9.2) and the
sink resistors (w = 8, l = 4) keep their values in a larger area for the node's offset.

**The DC budget on the present cells** (operating points of the summer bench's circuit at all codes
+15, schematic, cells of 3d7d7cc, one sample; the derivation in cells/summer.spice): *Is*, a unit's standing current
(its input device less its bleed); *peak*, a cursor unit's current swing at the negative peak of
0.6 V pp diff; the cursor's stage-0 cascode current there.

| corner | RL at all 0 / all +15 (mA) | sink at all +15 (µA) | Is (µA) | peak (µA) | stage-0 cascode at the peak (µA) |
|---|---|---|---|---|---|
| tt | 1.03 / 1.07 | 241 | 13.8 | 14.3 | 0.78 |
| ss_hot | 0.81 / 0.85 | 173 | 11.2 | 11.2 | 0.97 |
| ff_cold | 1.31 / 1.35 | 298 | 17.8 | 17.6 | 1.42 |
| fs hot (s_fs_hot) | 0.91 / 0.98 | 296 | 11.2 | 12.1 | 0.48 |
| sf hot (s_sf_hot) | 0.91 / 1.01 | 46 | 16.3 | 13.2 | 4.07 |
| h_sf_high | 0.81 / 0.91 | 33 | 14.9 | 12.2 | 3.61 |

The 3σ of the stage-0 cascode's current was measured on the cells of 5b7fc00 only (20 fixed-seed
samples, not rerun since); that budget follows.

**The DC budget on the cells of 5b7fc00** (operating points of the summer bench's circuit at all codes +15, schematic,
cells of 5b7fc00, one sample; 3σ from 20 fixed-seed mismatch samples of the same circuit; written
into cells/summer.spice with its derivation then; the table is here now). *Is*: a unit's standing current (its input device
less its bleed); *peak*: a cursor unit's current swing at the negative peak of 0.6 V pp diff
(0.46 V pp, rx_in's least swing, in brackets); 3σ: the stage-0 cascode's current.

| corner | RL at all 0 / all +15 (mA) | sink at all +15 (µA) | Is (µA) | peak (µA) | 3σ, stage 0 (µA) | Is − 3σ against 2 × peak (µA) |
|---|---|---|---|---|---|---|
| tt | 1.03 / 1.08 | 88 | 16.6 | 14.5 (11.1) | 10.4 | **6.2 against 29.0** |
| ss_hot | 0.81 / 0.86 | 37 | 13.7 | 11.4 (8.7) | 7.8 | **5.9 against 22.8** |
| ff_cold | 1.31 / 1.38 | 102 | 21.2 | 17.9 (13.7) | 12.6 | **8.6 against 35.8** |
| fs hot (s_fs_hot) | 0.91 / 0.97 | 266 | 11.8 | 12.2 (9.3) | 8.9 | **2.9 against 24.4** |

The rule (architecture sect. 7: standing current at least twice the peak at −3σ) is not met at
any corner, and at all codes +15 it cannot be in this common-mode scheme: the 60 units a side share
RL's fixed (VDD − vcms)/RL, so Is/peak ≤ ((VDD − vcms) − I_floor·RL)/(4·G15·Vpk), 1.25 at tt with
no floor, whatever RL, the bleeds or their share; twice the peak at 0.6 V pp needs VDD − vcms ≥
0.72 V. A CMFB that sets the standing current by code count (about 29 µA a unit at tt's trained
codes, N_on = 36), or a lower vcms, is the mend (`signoff/pending`, `dr28_standing_current`). What
the bleed mend bought at fs hot: the standing current 3.8 → 11.8 µA, a cursor stage-0 cascode that
keeps 0.7 µA on the negative peak instead of cutting off, and the cursor's DC gain at +15
small-signal / full swing (summer bench, `cursor_gain_dc_15` / `cursor_gain_fs_15`, schematic):

| corner | first cut (same deck) | cells of 5b7fc00 | CI run of 0b81bc1 (replica-unit loop, ordered switches) |
|---|---|---|---|
| tt | 0.548 / 0.496 | 0.596 / 0.583 | 0.587 / 0.563 |
| ss_hot | — | 0.547 / 0.525 | 0.541 / 0.510 |
| ff_cold | — | 0.609 / 0.599 | 0.598 / 0.579 |
| s_fs_hot | 0.429 / 0.320 | 0.532 / 0.501 | not run |

**The lane at fs hot** (`signoff sim benches/corners.toml lane --corner s_fs_hot`, schematic,
cells of 5b7fc00, on the codes the logic trained there: c 13, p −2, fl 8, fr 9, ld 1, cd 16, ft 0,
t 8, vr 6; 128 bits compared): 0 errors, eye 177.5 mV (≥ 120), width 0.976 UI, margin 85.0 mV
(≥ 60), vref offset −14.9 mV (±25), model agreement 3.76%, 36.9 pJ/bit: every lane row met (before:
eye 117.5, margin 52.9, vref −25.8 mV on hand-trained codes). The same cells' lanes at tt / ss_hot
/ ff_cold (by hand, each on its own trained codes): eyes 207.7 / 182.1 / 223.1 mV, margins 101.3 /
89.4 / 106.2 mV. The sweep's record is [sweep.md](sweep.md).

**The node's offset** (DR30; row `dr30_sum_offset`: mean ± 3σ within ±7.5 mV at tt's trained
codes, 20 samples, the node's share of the vref trim: 74.7 mV of upward reach at ss_hot less the
mixed lot's 48.2 mV, through a pad-to-sum gain of ~0.29). By scratch decks of the summer's circuit
(20 fixed-seed samples at tt, σ at LEVEL's codes / at the trained codes): first cut 12.6 / 14.5 mV;
now 6.9 / 10.4 mV. The largest part was not the bleeds but RL's heads (their mismatch times RL's
fixed 0.45 V): RL in 27 times the area took 13.9 / 16.3 → 6.9 / 10.4 mV (bandwidth at ss_hot
1.92 → 1.82 GHz). Bleeds of twice the area, wider source and degeneration resistors and twice the
sink's degeneration were tried and not kept (no gain beyond the samples' spread, or the summer
bandwidth or the CMFB's range lost). What is left is the units' input devices (W = 0.75, L = 0.15),
whose gate load sets the multipliers' input pole: 16 times their area (a diagnostic copy) gives
3.1 / 3.8 mV. The mult bench of the CI run of 0b81bc1 (cells with mult's replica-unit loop, 20
fixed-seed samples at tt, schematic) prints σ 6.38 / 10.20 mV (means +1.68 / +2.13 mV), mean ±
3σ at the trained codes −28.48 / +32.74 mV. The row stays missed (`signoff/pending`); the model draws each lane's offset per
lane from a fixed seed at the row's budget (σ 2.5 mV): at the first cut's 14.5 mV the training
failed (time-out in LEVEL, vr at a rail) on 8 of 12 dies at tt (`dr30_training_today`).

**Each multiplier's current at code 15** (architecture sect. 3: ≤ 2 mA), read two ways. What it
adds to the supply from code 0 to +15, the other taps at +15 (the summer bench's
`mult_supply_max_ma`, row `mult_current`): 1.73 mA at ff_cold (signoff sim, schematic); in the
CI run of 0b81bc1 1.46 / 1.18 / 1.83 mA at tt / ss_hot / ff_cold, the four taps alike (met); it is its
bleeds, since the units' standing current comes through RL, whose current is fixed and which the
sink takes while the multiplier is off. The sum of its device currents (30 unit input devices and
the replica, operating points, cells of 5b7fc00): 1.91 / 1.55 / 2.40 / 1.60 mA at tt / ss_hot /
ff_cold / fs hot; the units' current is (1.42 V − Vgs)/Rdeg and follows the resistor corner, as the
gain does (RL/Rdeg). The budget is read as the first, the current the multiplier costs the supply.

**How the summer's and the multipliers' sizes came** (schematic; the runs named; the cells hold
only the design and its reasons, `doc/failures.md` the failures):

- *Summing-node capacitance a side* at ss_hot on the first cut (summer bench deck, AC admittance,
  30 fF of estimated wire): slicers 62 fF, 60 cascode drains 47 fF, wire 30 fF, RL, sinks and sense
  10 fF, ~150 fF. One shared cascode a stage and side took the four multipliers' drains to 37 fF a
  side; the wire now comes from the floorplan (cells/summer.spice).
- *RL*: 505 ohm gave 1.33 GHz at ss_hot on the first cut's node and 430 ohm 1.45 GHz. In w = 2,
  l = 1.35 its mismatch (σ ~2.1%, ~9 mV a side) was the largest part of the node's offset; in
  w = 8, l = 9.2 (σ ~0.33%) the summer bench gives 1.78 GHz at ss_hot (1.93 with the w = 2 body)
  and a cursor gain at code 15 of 0.60 / 0.55 / 0.61 at tt / ss_hot / ff_cold.
- *Wire loads' margin*: on the first cut the summer bench gave 1.95 GHz at ss_hot with the
  floorplan's loads and 1.78 GHz with them doubled (32 fF a side, 4 fF between; a copy of the deck
  with the loads as parameters, not rerun since).
- *The DC budget in mismatch* (cells of 5b7fc00, 20 fixed-seed samples at all codes +15): the sink
  fell to 9.0 / 8.3 / 7.0 µA at tt / ss_hot / ff_cold in the worst sample, as the replica's own
  mismatch moves a multiplier's 30 bleeds together; the CM distance (DR1) in mismatch was not run.
- *The cursor's DC gain at +15* at s_fs_hot on the cells of 3d7d7cc (summer bench, small-signal /
  full swing): 0.528 / 0.493; a cursor stage-0 cascode at the negative peak keeps 0.48 µA at fs hot
  and 0.78 µA at tt (0.7 / 2.7 µA on 1ffe21b, ~0 on the first cut: cut off). What a multiplier
  adds to the supply from code 0 to +15 by the same operating points (cells of 5b7fc00): 1.38 /
  1.12 / 1.18 mA at tt / ss_hot / fs hot.
- *The node's offset* (scratch decks of the summer's circuit, 20 fixed-seed samples at tt, σ at
  LEVEL's / the trained codes): with the bleeds as large-area resistors (a diagnostic copy) 12.7 /
  11.5 mV, and with RL also of very large area (w = 20) 5.8 / 7.7 mV; RL w = 8 l = 9.2 and the sink
  resistors w = 8 l = 4 with the degenerated L = 0.5 bleeds 6.9 / 10.4 mV (cells of 1ffe21b); with
  the replica-unit loop and 0.5 kohm bleed source resistors 5.5 / 9.6 mV, 3σ 28.8 mV (cells of
  3d7d7cc; against 6.9 / 10.4 on the 2 kohm bleeds and the 3:4 mirror, the same samples).
- *The units' input devices*: W = 0.75, L = 0.15 has a quarter of the first cut's gate area (W = 1,
  L = 0.3), with the swap switch at W = 6: the driver saw ~39 fF a side at 1 GHz (40 fF on the first
  cut; AC admittance at the cursor input, tt). Their Vt σ rose ~1.6×: the mult bench's 20 samples at
  tt gave a worst linearity error of 1.11% (0.35% on the first cut), 0.231% with the degenerated
  bleeds (cells of 5b7fc00). The degenerated bleeds lengthened the row and its gp/gn wire by ~2 fF a
  side: rx_in's bandwidth into this load 3.29 / 2.79 / 3.92 GHz at tt / ss_hot / ff_cold against
  3.35 / 2.83 / 4.00 before (rx_in bench, cells of 5b7fc00).
- *Bleeds and replica*: 2 kohm bleed source resistors left vbp at 0.75 V against the units' x at
  0.81 V at sf hot (the replica's cascode in triode, its drain ~0.15 V below the units'). The bleed
  share (all codes +15, operating points, cells of 3d7d7cc): 0.776 tt, 0.777 ss_hot, 0.772 ff_cold,
  0.782 s_fs_hot, 0.759 / 0.754 s_sf_hot / s_sf_cold, 0.762 h_sf_high; with a 4-finger diode mirrored
  3:4 under a W = 1 replica cascode and 2 kohm bleed resistors (cells of 1ffe21b) 0.731 / 0.725 /
  0.727 / 0.772, 0.683 / 0.698, 0.688; the first cut's undegenerated L = 0.35 bleed with no replica
  cascode 0.824 / 0.837 / 0.821 / 0.927 (tt / ss_hot / ff_cold / fs hot). A W = 1 replica cascode
  spread the share over the corners by 0.03 against 0.02 at W = 0.5.
- *Stage cascodes*: 0.5 µm of W a unit (half the density) lost 8% of the gain at ss_hot.
- *Wire lengths*: on the first cut a unit column was ~3.5 µm (x ~5 / 12 / 25 / 52 µm for stages
  0-3); with 2 kohm bleed source resistors (w = 0.5) ~4.5 µm (gp/gn ~77 µm, x ~6 / 15 / 32 / 67 µm);
  now ~5 µm (gp/gn ~85 µm, x ~7 / 17 / 35 / 74 µm).

## Energy

Per supply, on the lane (bench `lane` of the CI run of 9c36ede, schematic, trained codes, over
the 127 UI of the eye window): the mean power of each supply over 2 Gb/s. The FEXT stages run at
the trained trim: ft 0 / 2 / 0 at tt / ss_hot / ff_cold.

| share (pJ/bit) | budget (tt) | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| data driver (`vdd_tx`) | 8.5 | 2.02 | 1.98 | 2.03 |
| receiver (`vdd_rx`: own termination, rx_in, vref, bias, delay line, the two FEXT paths (cr_diff, fext_amp), summer, slicers, ladder, demux) | 16 | **26.11** | 21.48 | 34.63 |
| clock path (`vdd_ck`: the clock's termination, clk_rx, clk_dly, clk_buf) | 15 | **17.10** | 14.11 | 20.90 |
| total (row `energy`) | 40 (limit 55 at tt) | 45.22 | 37.57 | 57.56 |

Each block alone, from its own bench's supply current I at the corner's supply: I × VDD ÷
2 Gb/s (derived here from the block benches' currents of the same run, schematic; sst_drv's is
its bench's own figure). A block bench runs its block at its own codes, signals and loads, so these
need not add up to the lane's shares above.

| block | bench's operating point | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| sst_drv | 50% ones | 1.97 | 1.95 | 1.95 |
| rx_in (victim) | its real loads | 2.56 | 1.83 | 3.51 |
| fext_amp (two paths: left and right; `fext_amp` bench by hand, see above) | at the trained ft (0 / 2 / 0) | 4.91 | 6.72 | 6.75 |
| dly_line | 8 cells | 2.51 | 1.80 | 3.47 |
| summer | all codes +15 | 7.34 | 5.62 | 9.69 |
| slicers (3) | as the slicer bench clocks them | 1.73 | 1.39 | 2.20 |
| ladder | | 0.18 | 0.14 | 0.24 |
| demux | its bench's words | 1.22 | 1.08 | 1.35 |
| clk_rx | | 0.43 | 0.30 | 0.59 |
| clk_dly | | 4.12 | 2.98 | 5.66 |
| clk_buf | | 1.81 | 1.58 | 2.11 |
| rx_term (own and clock), vref_gen, bias_gen, cr_diff | | — | — | — |

The receiver's share is over its 16 pJ/bit sub-budget at tt (26.11): the two FEXT gain stages at
the trained ft 0 add about 4.9 pJ/bit (fext_amp hand runs: 2.73 mA a path at ft 0, 4.61 at ft 1),
the three slicers about 1.7 (their bench's current) and the demux 1.2; the clock path's is over
its 15 (17.10). The total, 45.22 pJ/bit at tt
(46.97 in the CI run of 0b81bc1, which trained ft 1), stays within the 55 pJ/bit limit
(`signoff/pending`, `energy_shares`). At ff_cold the lane draws 57.56 pJ/bit, above the 55 that
the `energy` row holds at tt (the specification binds it at the typical corner only); the
receiver's share grows most (34.63 pJ/bit), with the tails that follow the resistor corner.

## Beyond the three corners (other runs, not the CI run of 9c36ede)

These figures come from runs outside the CI run, each recorded in its own document with the
tree it was made on: the sweep and the CR slip on c71809b, the mixed lots on the code of eec59e7, the crossed corners on the trees their runs table names. Schematic throughout, one sample, no mismatch.

- **Mixed lots** (DR15, DR20; [mixed_lots.md](mixed_lots.md), `make mixed_lots`, run by hand on the
  code of eec59e7, the cells of 0f185fc): TX and RX dies at opposite resistor limits, the
  transistor lane on codes the model trained for the same lot, both neighbours switching at 0.6875
  UI, 128 bits compared each. TX high / RX low 0 errors, eye 174.4 mV, 0.992 UI, margin 83.7 mV,
  vref offset −5.7 mV, 51.2 pJ/bit (trained vr 12); TX low / RX high 0 errors, eye 226.0 mV, 0.948
  UI, margin 101.0 mV, vref offset −3.2 mV, 47.8 pJ/bit (vr 3). A fixed vr = 8 would leave −53.7 /
  +48.2 mV (model characterisation of the same lots). On the cells of 84a1382 the same cases gave
  −17.2 / −3.4 mV.
- **The CR slip** (DR9; `make sweep` on the tree of c71809b, [sweep.md](sweep.md), tt): cr_diff's
  series capacitors ten times too small move cr_tau_lo from 22.26 to 8.94 ps (missed), the model's
  `dr23_tap_reach` from 2.616 to 0.165 and `dr23_fext_left` from 45.8 to 83.1% (both missed:
  caught), while `xtalk_eye` reads 92.8% (99.1% unslipped; the locked row met, as DR9 expects).
  Schematic (cr_diff) and model.
- **The sweep** (DR19; [sweep.md](sweep.md), `make sweep` on the tree of c71809b, the present
  cells): the lane at all six sweep corners error-free in 128 bits with every lane row met and 0
  errors in 56 step bits at each; at s_fs_hot (DR28) eye 177.8 mV, margin 82.6 mV, vref offset
  −14.7 mV (on the cells of 84a1382, before the bleeds' mend, **117.5 / 52.9 / −25.8 mV, three
  rows missed**); smallest eye 167.6 mV and margin 78.7 mV at s_ff_hot. The summer and the
  multipliers met every row at the six sweep corners and the 15 hot corners (DR1's CM at all +15
  within 38.3 mV, each multiplier within 1.74 mA); the summer's slowest corner is h_ss_high, 1.752
  GHz against DR22's 1.71. The CR slip on the same tree is caught by `cr_tau_lo`, `dr23_tap_reach`
  and `dr23_fext_left`.
- **The demux, demux_path and clk_buf at the crossings**, with the kit cells as laid out
  (`signoff sim benches/corners.toml BENCH --corner x_ss_cold,x_ff_hot,x_ss_rclo,x_ff_rchi`, by
  hand on the cells of 9c36ede; schematic): every row met.
  demux: 0 bit order errors, setup 250 ps at each, hold 175 / 350 / 262.5 / 350 ps (x_ss_cold /
  x_ff_hot / x_ss_rclo / x_ff_rchi); demux_path: 0 of 128 bits wrong at each; clk_buf: skew 0.53 /
  3.52 / 4.93 / 4.85 ps, duty error ≤ 0.50%, shortest pulse ≥ 469.2 ps, dividers right, ck125 ≤ 0.95
  ns after ck. [crossed.md](crossed.md) still holds these benches' earlier runs on the
  kit's plain netlists.
- **Crossed corners** ([crossed.md](crossed.md), `make crossed`, and its hand reruns after the
  mends): the runs table there names each bench's tree. Still missed at the crossings: cr_diff's
  **time constant 18.1 / 17.6 ps** at x_ff_hot / x_ss_rclo (≥ 20), and the FEXT canceller's DR23
  figures (before the rx_in MIM change, by hand with the trim: at its best ft 46.9% left with
  **reach 1.19** at x_ss_rclo, **51.7% left** with reach 2.04 at x_ff_rchi). Mended, by hand on the
  cells as committed with the FEXT trim (rx_in at the crossings on a scratch copy with the same
  MIM): the demux's bit order at x_ss_cold (11 bits with buf_2 outputs, 0 with buf_8),
  clk_buf's ck/ckb skew at x_ss_cold (15.9 ps in the old cell, 1.30 ps in the mended one with the
  real slicers), and rx_in's bandwidth under the present measure (3.09–3.60 GHz at the crossings
  with the MIM at w = l = 6).

## CI's time (DR27)

The run at the stop: `.ci/run` on a clean clone of 571915d (the reach probe at the ends of the
open run, the logic bench's cases `reach_real` and `within_real`, the logic's generated C++ at
-O2, the review's mends; `d=$(mktemp -d) && git clone -q . "$d/clean" && cd "$d/clean" &&
/usr/bin/time -v bash .ci/run`, nothing else running; the machine: AMD EPYC, 8 cores under KVM,
24 GiB): **24 min 55 s of wall** and **154.0 CPU-minutes** (user 9,087 s + system 151 s; 617% of a
CPU), exit 0, SIGNOFF OPEN, spec 70 of 77 (1,313 s; the same seven failures, all in
`signoff/pending`), faults 3 of 3 (113 s), tests 359 + 103 + 16 + 3 + 16 + 98 + 5 passed;
`tools/ci_time`: ci_wall_min 24.92, ci_cpu_min 153.8, load 8.1 mean, 13.7 at most (47 readings);
at most 2.6 GB resident in one process. `values.csv` (366 lines) is that of the run of 7620116,
and that of the run of 650f665 but `logic_cases` (20 then, 22 now). Against the budget: 24.9 of 30
minutes and 154 of 200 CPU-minutes, met; the lane's chain at ff_cold, **1,313 s against its 20
minutes**, missed (`ci_lane_chain`).

| bench | tt | ss_hot | ff_cold | runs | CPU-min | chain (s) |
|---|---|---|---|---|---|---|
| lane | 1,078 / 1,055 | 978 / 962 | **1,313** / 1,408 | 3 | 57.1 | 1,313 |
| mult | 106 / 55 | 110 / 57 | 389 / 291 | 23 | 26.9 | 544 |
| model | 214 / 254 | 212 / 255 | 326 / 427 | 3 | 15.6 | 347 |
| demux_path | | | | 3 | 11.4 | 317 |
| clk_dly | | | | 3 | 6.6 | 148 |
| demux | | | | 3 | 6.4 | 183 |
| logic (22 cases, three at a time) | 177 / 301 | | | 1 | 5.0 | 177 |
| slicer_os (20 samples at tt) | | | | 20 | 3.6 | 113 |
| clk_buf | | | | 3 | 2.3 | 98 |
| faults (mult_msb7, ladder_crossed, lms_sign_post) | 31 / 112 / 18 s of wall | | | 3 | 3.8 | 112 |

The run of 7620116 (the reach probe and the -O2 build, before the review's mends; same machine,
nothing else running): 26 min 11 s and 160.6 CPU-minutes, load 7.9 mean, SIGNOFF OPEN, exit 0,
lane at ff_cold 1,341 s, logic 4.8 CPU-minutes; that of 40bf35c (its documents): 24 min 54 s and
157.7 CPU-minutes, load 8.3 mean, lane at ff_cold 1,300 s; both with this run's `values.csv`.
The logic bench took 7.5 CPU-minutes in the run of 46c788e (its 22 cases with the logic's C++ at
Verilator's -Os), 5.0 here (-O2), against 3.6 for its 20 cases in the run of 650f665. The run of
46c788e (the reach probe with the logic's C++ at -Os; same machine, nothing else running): 29 min
4 s and 188.9 CPU-minutes, load 8.5 mean, SIGNOFF OPEN, exit 0, its `values.csv` the same as this
run's; there the mult bench, unchanged, took 39.7 CPU-minutes against 26.9 here and 25.6 in the
run of 650f665, and the lane 66.5 (lane at ff_cold 1,526 s): this machine's runs of the same work
spread by up to ~30%. The run of 650f665 (9c36ede with the `demux_path` bench's post chained,
comments and documents changed): 23 min 37 s and 146.3 CPU-minutes, load 7.9 mean, lane at
ff_cold 1,236 s; all 366 lines of its `values.csv` the same as in the run of 9c36ede.

The run of 9c36ede (the kit's standard cells as laid out,
the mended demux and clk_buf, the `demux_path` bench; nothing beside it, an empty HOME, CI=true; the
same AMD EPYC machine, 8 cores, nothing else running; GNU time): **27 min 49 s of wall** and
**166.3 CPU-minutes** (user 9,821 s + system 157 s), exit 0, SIGNOFF OPEN, spec 70 of 77 (1,450 s;
the seven failures all in `signoff/pending`), faults 3 of 3 (136 s), tests 359 + 93 + 16 + 3 + 16 +
92 + 5 passed; `tools/ci_time`: ci_wall_min 27.61, ci_cpu_min 166.0, load 7.6 mean, 13.6 at most
(53 readings); its memory was not sampled. Against the budget (architecture sect. 7): 27.8 of 30
minutes and 166 of 200 CPU-minutes, met; the lane's chain at ff_cold, **1,450 s against its 20
minutes**, missed (`signoff/pending`, `ci_lane_chain`).

| bench | tt | ss_hot | ff_cold | runs | CPU-min | chain (s) |
|---|---|---|---|---|---|---|
| lane | 1,132 / **1,128** | 979 / **953** | **1,450** / **1,510** | 3 | 59.9 | 1,450 |
| mult | 83 / 45 | 98 / 52 | 423 / 325 | 23 | 29.5 | 553 |
| mult, 20 mismatch samples at tt | 43–167 s wall each; 1,350 CPU-s in all | | | (20) | | |
| model | 222 / 275 | 210 / 267 | 331 / 443 | 3 | 16.4 | 343 |
| demux_path | 304 / 301 | 271 / 269 | 352 / 348 | 3 | 15.3 | 455 |
| demux | 149 / 146 | 139 / 138 | 167 / 166 | 3 | 7.5 | 204 |
| clk_dly | | | | 3 | 6.7 | 147 |
| slicer_os (20 samples at tt) | 12–18 s wall each; 260 CPU-s in all | | | 20 | 4.3 | 118 |
| logic | 178 / 222 | | | 1 | 3.7 | 178 |
| slicer | | | | 3 | 2.3 | 62 |
| clk_buf | | | | 3 | 2.2 | 97 |
| rx_in | | | | 3 | 1.3 | 65 |
| faults (mult_msb7, ladder_crossed, lms_sign_post) | 44 / 135 / 21 s of wall | | | 3 | 4.6 | 135 |

Against the run of 3e6d927 below: the lane bench took 12-22% longer at each corner (the kit cells'
extractions, the demux's cells, and at ff_cold its operating point, which plain Newton iteration,
gmin and source stepping miss on these codes and ngspice's transient operating point reaches), the
demux bench 7.5 against 5.2 CPU-minutes, and `demux_path` is new (15.3 CPU-minutes). The chain of
CI is the lane at ff_cold (1,450 s) and then the fault `ladder_crossed` (135 s).

The run of 3e6d927 (80accbe with comments of the cells,
the pending list's rows and documents changed; nothing beside it, an empty HOME, CI=true; an AMD
EPYC machine, 8 cores under KVM, 24 GiB, nothing else running; GNU time): **23 min 2 s of wall**
and **132.1 CPU-minutes** (user 7,790 s + system 136 s), exit 0, SIGNOFF OPEN, spec 67 of 75 (1,194
s; the same eight items fail), faults 3 of 3 (124 s), tests 359 + 93 + 16 + 3 + 16 + 92 + 5 passed;
`tools/ci_time`: ci_wall_min 23.04, ci_cpu_min 132.0, load 7.4 mean, 13.0 at most (44 readings);
every line of `values.csv` the same as in the run of 80accbe; used memory at most 16.3 GiB. By
bench: lane 50.9 CPU-minutes (tt / ss_hot / ff_cold 1,007 / 877 / 1,193 s of wall, 971 / 841 /
1,245 CPU-s), mult 25.4, model 15.9, clk_dly 6.3, demux 5.2, logic 4.0, slicer_os 3.9. Against the
budget: met, 23.0 of 30 minutes and 132 of 200 CPU-minutes; the lane's chain at ff_cold, 1,193 s,
**only 7 s inside its 20 minutes**: the same work took 9% more CPU than in the run of 80accbe, and
that chain spread over 1,054-1,193 s in the three runs here.

The run before it, of 80accbe (the same machine and benches): `.ci/run` on a clean clone: **21 min
6 s of wall** and **121.2 CPU-minutes** (user 7,152 s + system 122 s), exit 0, SIGNOFF OPEN, spec 67
of 75 (1,092 s; the same eight items fail, all in `signoff/pending`), faults 3 of 3 (112 s), tests
359 + 93 + 16 + 3 + 16 + 92 + 5 passed; `tools/ci_time`: ci_wall_min 21.10, ci_cpu_min 121.1, load
7.5 mean, 12.9 at most (40 readings). Every figure of the specification's rows, the mismatch
samples' included, equals the CI runs' of 5a97750 (all 217 lines of `values.csv`), 0b81bc1, 911c2aa
and fa22405. Against the budget (architecture sect. 7): **met**, 21.1 of 30 minutes, 121 of 200
CPU-minutes, and the longest chain, the lane's at ff_cold, 1,091 s of the 20 minutes. Memory: the
machine's used memory (`free -m`, every 5 s) peaked at 16.4 of its 23.5 GiB.

The run before those, of 5a97750 (the same machine; the model bench's characterisation three runs a
corner at a time, as the lane's steps): 19 min 44 s of wall and 113.2 CPU-minutes (user 6,664 s +
system 128 s), load 7.7 mean, spec 1,055 s, faults 72 s, the lane's chain at ff_cold 1,054 s, the
same verdict and figures; its used memory peaked at 20.5 GiB while the three lane transients (2.6
GB each) ran beside the model bench's nine characterisation runs (~1.5 GB each), so the model bench
now runs two a corner (`benches/model.sh`; params.txt and codes.txt the same at tt). Its planted
fault `ladder_crossed`, which reruns the model bench at tt alone at CI's end, took 110 s against 71
s that way. A run before that, of e8b53a4, with each lane's code steps in a second transient beside
its compared bits (six lane runs at once), ran out of memory: the kernel killed two lane runs, and
it ended SIGNOFF FAIL (`doc/failures.md`; the lane bench went back to one transient). The benches
and cells of these runs are those of fa22405: the same work took 32.7 minutes and 204.9
CPU-minutes on the machine of the runs further below, so those runs' times are that machine's.

| bench | tt | ss_hot | ff_cold | runs | CPU-min | chain (s) |
|---|---|---|---|---|---|---|
| lane | 902 / **886** | 826 / **787** | 1,091 / **1,150** | 3 | 47.0 | 1,091 |
| mult | 86 / 43 | 84 / 41 | 332 / 254 | 23 | 23.3 | 471 |
| mult, 20 mismatch samples at tt | 38–148 s wall each; 1,060 CPU-s in all | | | (20) | | |
| model | 186 / 229 | 178 / 219 | 291 / 392 | 3 | 14.0 | 306 |
| clk_dly | | | | 3 | 6.1 | 138 |
| demux | | | | 3 | 4.5 | 142 |
| logic | 164 / 213 | | | 1 | 3.5 | 164 |
| slicer_os (20 samples at tt) | 11–12 s wall each; 203 CPU-s in all | | | 20 | 3.4 | 86 |
| slicer | | | | 3 | 2.1 | 59 |
| clk_buf | | | | 3 | 1.4 | 60 |
| rx_in | | | | 3 | 1.2 | 46 |
| every other bench (dly_line, summer, clk_rx, ladder, sst_drv, vref_gen, logic_post, reset, cr_diff, rx_term) | | | | | 2.6 | ≤ 36 |
| faults (mult_msb7, ladder_crossed, lms_sign_post) | 31 / 111 / 17 s of wall | | | 3 | 3.7 | 111 |
| the rest (the build, tests, signoff) | | | | | 2.2 | |

Each cell is wall / CPU seconds of the bench's run at that corner (`tools/ci_time`,
`build/ci/table.txt`, printed at CI's end); the blocks' benches, whose runs take 2 minutes or less
each, give their CPU-minutes and chain only. Bold: the lane bench's CPU at each corner, over the
architecture's 12 minutes (`dr29_steps_cpu`). The lane bench's chain at ff_cold is its model steps
(characterisation three runs at a time, then the training) and one transient of 116 ns (11,900 time
points), 19.2 CPU-minutes in all.

The runs below were made on another 8-core machine, before this stop.

The run before, on that machine: `.ci/run` on a clean clone of fa22405 (911c2aa with documents and one deck
comment changed; 8 cores, the machine otherwise idle; GNU time): **32 min 41 s of wall** and
**204.9 CPU-minutes** (user 12,082 s + system 214 s), exit 0, SIGNOFF OPEN, spec 67 of 75 (1,744 s;
the same eight items fail), faults 3 of 3 (120 s), tests 359 + 93 + 16 + 3 + 16 + 92 + 5 passed,
every figure the same; `tools/ci_time`: ci_cpu_min 204.7, load 8.7 mean, 16.0 at most; lane 73.9
CPU-minutes (its chain at ff_cold 1,744 s), mult 47.6, model 25.1, clk_dly 10.6, demux 8.1, logic
6.0, slicer_os 4.7, the faults 6.0. On that machine it missed the 30 minutes and the 200
CPU-minutes, narrowly. The table below is the run of 911c2aa.

The run before: `.ci/run` on a clean clone of 911c2aa (8 cores, the machine otherwise idle; GNU
time): **32 min 56 s of wall** and **208.2 CPU-minutes** (user 12,291 s + system 201 s), exit 0,
SIGNOFF OPEN, spec 67 of 75 (1,752 s; the same eight items fail, all in `signoff/pending`), faults 3
of 3 (123 s), tests 359 + 93 + 16 + 3 + 16 + 92 + 5 passed; `tools/ci_time`: ci_cpu_min 208.0, load
8.7 mean, 16.0 at most. Its cells are those of the runs below, and every figure of the
specification's rows is the same as theirs; what changed is the mult bench (benches/mult.sp): a
nodeset on each side of the summing node taken from the run's own first operating point, and
reltol 1e-6, at which every gain table equals a reference run without the nodeset to 1e-12.
Under signoff's start-up (ngbehavior=hsa) ngspice-45 solves every point of a dc sweep from the
junction guess with its whole operating-point ladder, and the nodeset holds the slowest part of
that start (`doc/failures.md`). It still misses the 200 CPU-minutes and the 30 minutes, narrowly,
and the lane's chain at ff_cold, 29.2 minutes, misses the 20 (on that machine).

| bench | tt | ss_hot | ff_cold | runs | CPU-min | chain (s) |
|---|---|---|---|---|---|---|
| lane | 1,489 / 1,394 | 1,336 / 1,236 | **1,751 / 1,814** | 3 | **74.1** | **1,751** |
| mult | 157 / 79 | 150 / 75 | 636 / 513 | 23 | 46.3 | 929 |
| mult, 20 mismatch samples at tt | 69–325 s wall each; 2,595 CPU-s in all | | | (20) | | |
| model | 312 / 444 | 293 / 416 | 420 / 746 | 3 | 26.8 | 460 |
| clk_dly | 191 / 188 | 167 / 166 | 212 / 210 | 3 | 9.4 | 241 |
| demux | 164 / 163 | 149 / 146 | 186 / 183 | 3 | 8.2 | 271 |
| logic | 350 / 395 | | | 1 | 6.6 | 350 |
| slicer_os (20 samples at tt) | 351 CPU-s in all | | | 20 | 5.9 | 132 |
| faults (mult_msb7, ladder_crossed, lms_sign_post) | 56 / 121 / 25 s of wall | | | 3 | 6.2 | 121 |
| every other bench | | | | | 13.4 | ≤ 100 |
| the rest (the build, tests, signoff; 3.6 of it by command name) | | | | | 11.1 | |

Each cell is wall / CPU seconds of the bench's run at that corner (`tools/ci_time`,
`build/ci/table.txt`). Tried this stop and not kept (`doc/failures.md`; device bypass, KLU and the
sweeps as loops of alter and op in `benches/mult.sp`'s comment), among them: a nodeset on vcas as well (most mismatch samples faster, three of them sent ~200 points to gmin
stepping), and `mult_bit`'s nfet switches in 0.5 µm fingers with the mult bench's slicer front ends
left without their es inverter, which took the mult bench at ff_cold from 370 to 122 CPU-s and the
gains characterisation there from 191 to 66, with the same tables, but left the lane's own
operating point at ff_cold to ngspice's transient operating point (the CI run of 02a708a, stopped
after 40 minutes).

Before it: `.ci/run` on a clean clone of 6fea1db (7ef373b with documents only changed; 8
cores, the machine otherwise idle; GNU time): **42 min 54 s of wall** and **317.1 CPU-minutes** (user
18,774 s + system 253 s), exit 0, SIGNOFF OPEN, spec 67 of 75 (2,315 s), faults 3 of 3 (146 s);
`tools/ci_time`: ci_cpu_min 316.8, load mean 9.7. It misses the 30 minutes and 200 CPU-minutes.

The run before that: `.ci/run` on a clean clone of 7ef373b (the benches and cells of 1df46d7; 8 cores, the
machine otherwise idle; GNU time): **41 min 37 s of wall** and **301.6 CPU-minutes** (user 17,869 s +
system 246 s), exit 0, SIGNOFF OPEN, spec 67 of 75 (2,242 s), faults 3 of 3 (146 s), every figure
the same as in the runs of 1df46d7 and 0b81bc1; `tools/ci_time`: load 9.7 mean, 15.9 at most; by
bench mult 103.5 CPU-minutes (ff_cold's run 951 s of wall), lane 89.5 (its chain at ff_cold 2,215
s), model 31.4, clk_dly 13.5, demux 10.7, logic 7.7, slicer_os 6.6, the faults 8.5. The same work
took 14% more CPU than in the run of 1df46d7 at the same mean load: a CI run's CPU figure on this
machine spreads by that much. Two cuts were tried in between and not kept (`doc/failures.md`): the
code steps in a lane transient of their own beside the compared bits' (19.0 minutes of the lane's
wall at ff_cold by `signoff sim` at a load of 4-6, but 1,989 s of chain in CI) and nodesets on the
summing node in the mult bench (tt −28% by hand, ff_cold +19%); with both the CI run of d0b41a0
took 42.9 minutes and 311.8 CPU-minutes (load 10.7 mean), the lane 105.3 and the mult bench 99.2
CPU-minutes.

Before it: `.ci/run` on a clean clone of 1df46d7 (0b81bc1 with the lane bench printing each code
step's CM excursion; 8 cores, the machine otherwise idle; GNU time): **36 min 17 s of wall** and
**265.3 CPU-minutes** (user 15,728 s + system 193 s), exit 0, SIGNOFF OPEN, spec 67 of 75 (1,928 s),
faults 3 of 3 (149 s); `tools/ci_time`: ci_wall_min 36.29, ci_cpu_min 265.1, load mean 9.7. Every run
there missed the 30 minutes and 200 CPU-minutes. The table below is the earlier run's.

The CI run of 0b81bc1 (`.ci/run` on a clean clone, 8 cores, the machine otherwise idle; GNU
time): **34 min 50 s of wall** and **249.6 CPU-minutes** (user 14,790 s + system 185 s, 716% of a
core), exit 0. `tools/ci_time` on its run folder (`build/ci/table.txt`, printed at CI's end):
ci_wall_min 34.83, ci_cpu_min 249.3 (the runs 14,245 CPU-s, the build, tests and signoff outside
them 285 CPU-s); load mean 9.8, at most 17.2 (66 readings). The spec part took 1,852 s, the faults
137 s (3 of 3 caught).

Each bench's runs: wall / CPU seconds (CPU from the run's processes, user and system); *chain* is
`tools/ci_time`'s span from the bench's first start to its last end.

| bench | tt | ss_hot | ff_cold | runs | CPU-min | chain (s) |
|---|---|---|---|---|---|---|
| lane | 1,516 / 1,447 | 1,311 / 1,265 | **1,851 / 1,947** | 3 | **77.7** | **1,851** |
| mult | 291 / 168 | 247 / 133 | 795 / 652 | 23 | **80.0** | **1,343** |
| mult, 20 mismatch samples at tt | 125–386 s wall each; 3,849 CPU-s in all | | | (20) | | |
| model | 294 / 401 | 265 / 364 | 376 / 611 | 3 | 22.9 | 415 |
| clk_dly | 269 / 267 | 253 / 250 | 270 / 267 | 3 | 13.1 | 294 |
| demux | 206 / 201 | 196 / 192 | 241 / 237 | 3 | 10.5 | 293 |
| slicer_os (20 samples at tt) | 18–26 s wall each; 408 CPU-s in all | | | 20 | 6.8 | 209 |
| logic | 306 / 354 | | | 1 | 5.9 | 306 |
| slicer | 65 / 62 | 64 / 62 | 70 / 68 | 3 | 3.2 | 87 |
| clk_buf | 59 / 57 | 61 / 60 | 77 / 76 | 3 | 3.2 | 97 |
| rx_in | 46 / 38 | 51 / 38 | 46 / 39 | 3 | 1.9 | 52 |
| dly_line | 24 / 19 | 27 / 19 | 22 / 17 | 3 | 0.9 | 27 |
| summer | 16 / 15 | 10 / 8 | 43 / 31 | 3 | 0.9 | 59 |
| clk_rx | 25 / 14 | 21 / 12 | 17 / 12 | 3 | 0.6 | 46 |
| ladder | 14 / 13 | 12 / 10 | 12 / 11 | 3 | 0.6 | 31 |
| logic_post | 15 / 33 | | | 1 | 0.5 | 15 |
| sst_drv | 13 / 11 | 13 / 10 | 17 / 11 | 3 | 0.5 | 43 |
| vref_gen | 10 / 6 | 7 / 4 | 16 / 13 | 3 | 0.4 | 20 |
| cr_diff, reset, rx_term | ≤ 4 s each | | | 7 | 0.0 | ≤ 5 |
| fault mult_msb7 (mult at tt) | 105 / 103 | | | 1 | 1.7 | 106 (whole fault) |
| fault ladder_crossed (model at tt) | 134 / 356 | | | 1 | 5.9 | 135 |
| fault lms_sign_post (logic_post at tt) | 2 / 2 | | | 1 | 0.0 | 30 |

Against the budget (architecture sect. 7, DR27), on that machine: **249 against
200 CPU-minutes**, **34.8 against 30 minutes** of wall, and **the lane's chain at ff_cold 1,851 s
(30.9 minutes) against 20 minutes** (the lane at tt 25.3 and at ss_hot 21.9 minutes, and the mult
bench's span of 22.4 minutes as `tools/ci_time` counts it, its longest run 795 s, are over it as
well). The two benches that take 158 of the 249 CPU-minutes:

- the lane bench, 77.7 CPU-minutes: the code steps' 40 ns of transient (DR29, below) and
  `mult_bit`'s ordered switches (27 devices a bit) in every simulation of the summer, the model
  characterisation's included;
- the mult bench, 80.0 CPU-minutes: its DC sweeps fall back to ngspice's dynamic gmin stepping
  again, at ff_cold on 456 points (its `run.log`; 5 at tt, 1 at ss_hot), where 74 took it on the
  cells before the replica-unit loop and `mult_bit`'s ordered switches were merged; 652 CPU-s at
  ff_cold and ~190 CPU-s a mismatch sample.

## Open items (signoff/pending)

Every row not met and every part not built, as `signoff/pending` lists them (its
own text holds the figures and attempts, some from older runs that it names; `doc/failures.md` the
design failures). The CI run of 9c36ede failed on exactly its seven spec rows (`slack_setup`,
`slack_hold`, `route_violations`, `tx_edge`, `cr_tau_lo`, `dr23_fext_left`, `dr30_sum_offset`);
the rest are the project's own items:

- Not built: the logic's OpenROAD flow (`flow`; rows `slack_setup`, `slack_hold`,
  `route_violations`: not measured; an estimate without placement shows −2.6 ns at the slow
  corner); the summer's layout, its extraction in the lane and its planted contact fault
  (`summer_layout`, `fault_summer_contact`): every transistor row here is on the schematic.
- The tool: `kit_cells_parasitics` (signoff gives a block's kit cells the kit's plain netlists
  even with `parasitics = "c"` on them; the blocks' schematic lists carry the cells' extractions
  instead, above).
- Rows missed (CI run of 9c36ede): `dr23_fext_left` (57.19% at tt, 54.30% at ss_hot; 44.81% at
  ff_cold, met) at the trained ft (the canceller, above), `cr_tau_lo` (17.2 ps at ff_cold),
  `tx_edge` (85.1 ps at ss_hot), `dr30_sum_offset` (mean ± 3σ −28.48 / +32.74 mV at tt against
  ±7.5: σ 10.20 mV; 14.47 mV before the mends, signoff sims of 7f9f8b2 and 866ecf7);
  `dr30_training_today` (the model draws each lane's offset at the row's σ of 2.5 mV; at 14.5 mV
  the training failed on 8 of 12 dies at tt, at 9.6 mV on 1 of 12, three with a vr at a rail;
  model around the RTL). `dr23_tap_reach` is met at the trained ft (2.15 at ff_cold, ft 0; 1.367 at
  ft 1 in the CI run of 0b81bc1).
- The trim, the reach probe and the training's spread: `fext_trim` (the search does not find the
  best ft), `reach_probe_margin` (on the characterised tt responses at twice the reach the flag
  rises at 9 of 16 skews, 0.625 and 0.75 UI among them, and is missed at 7, listed in the logic
  bench; 4 taps against the bound of 4 at 0.75 UI; a false flag on the characterised ff_cold
  responses at 3/16 UI; in the CI run of 7620116 the `model` bench's ff_cold training at skew 0
  raised it at ft 3, reach 0.70), `training_sensitivity` (the
  training's end is a draw over slicer seeds and µV moves of the characterised responses,
  [training_spread.md](training_spread.md), model: with FINAL keeping the first sweep's eye and c
  and p taking their 4,096-word means, the least margin over 30 trainings a corner is 87.1 / 70.0 /
  102.0 mV, but the least cancelled eye at tt fell 180.9 → 176.6 mV and the least xtalk_eye_pct at
  ff_cold 94.36 → 93.83%; fl, fr, ld and ft still end on near-flat counts).
- Goals and budgets short of the architecture: `dr23_eye_loss` (the transistor eye loss at tt,
  `make xtalk_tt` on the lane of the CI run of 0f185fc: 112% of the eye-height loss left at the
  best phase, 37% of the margin loss at the sampling instants), `summer_gain` (cursor gain at +15
  0.587 / 0.541 / 0.598 against ~0.8–1), `summer_bw_goal` (1.75 GHz at ss_hot against the 2 GHz
  goal), `dr28_standing_current` (the summing
  node's DC budget: below, *The summing node at DC*), `dly_line_compression` (7.0% at ss_hot
  against 5), `dr20_es_residual` (the es tests leave 2.22 mV σ), `ck_duty_cd` (5.3% at cd = 31,
  ss_hot, through the whole clock path), `clk_dly_code_settle`, `energy_shares` (receiver and
  clock shares over their budgets), `dr29_cm_settle` (the
  summing node's CM through the code steps is not back within 10 mV inside most windows: above,
  *Code steps*), `dr29_steps_cpu` (the code steps' cost in the lane bench), `ci_lane_chain` (the
  lane bench's chain at ff_cold, 1,450 s against 20 minutes), `bench_measure_tests`
  (printed figures that feed no row are not checked on known answers).
- Crossed corners and the sweep: `crossed_canceller`, `sweep_lane` (the sweep's one failed run, the
  stretch row `long_trace` not printed; every other run of `make sweep` on c71809b met its rows).
- Design-review cases not built or not rerun: `dr15_logic_70mv` (a logic case with DR15's 70 mV
  vref offset), `dr17_before_after` (the hand-written cells' figures before and after, side by
  side).

## What changed from the 1.2 V design

The multiplier follows "A Low Voltage CMOS Multiplier for High Frequency Equalization" (Abbott,
Plett and Rogers): binary stages of matched degenerated cascode units under a 5-bit
sign-magnitude word, and a swap switch at the input for the sign (sect. II–III). For this lane:

- **DC-coupled input.** The 1.2 V design's 10 pF input capacitor and its bottom plate loaded the
  delay line (sect. IV). Here each multiplier takes its input straight from rx_in, the delay line
  or the FEXT path at their ~1.4 V common mode. The swap switch is PMOS, because an NMOS pass
  device cannot conduct at that common mode.
- **A one-UI delay of several trained cells.** One UI (500 ps) spans eight switched-load CML
  cells whose load code ld is trained per lane by the load search: 4, 4 and 5 at tt, ss_hot and
  ff_cold (model, CI run of 0f185fc).
- **Aggressor taps, with a gain stage in their path.** Two of the four multipliers cancel the
  neighbours' far-end crosstalk. Each is fed through a CR differentiator with a lead section
  (microstrip FEXT is the aggressor's derivative, with ~30° more lead) and then through
  `fext_amp`, two RC-degenerated CML stages: the lead section costs the gain that the tap's reach
  needs, and a degenerated stage adds gain with little delay. A 2-bit trim ft, one code for the
  bundle and set by training, trades the stages' gain for speed (tail legs up, load legs down, and
  at the two fast codes a degeneration step), because the tap's delay follows the resistor × MIM
  corner while the channel's does not. The reference's taps take one input each and need none of
  this.
- **A preamplifier ahead of the slicers.** The StrongARM's input pairs, straight on the summing
  node, kicked it by 28–50 mV single-ended. A static preamplifier under cascodes keeps the node
  away from the latch, lowers the StrongARM's share of the offset, and steers between a straight
  and a crossed signal pair for the error slicer's `es` test with no switch on the summing node.
- **1.8 V, and a summing node held at vcms.** Each unit carries a PMOS bleed that supplies 3/4 of
  its current. The summer's load carries a fixed drop, and degenerated NMOS sinks under a slow
  CMFB hold the node's common mode at 0.75 VDD for every code set.
- **A trained vref.** A 4-bit trim of the resistor-divider vref, set by an offset loop that
  tests the '0' level with the error slicer's inputs reversed, so the slicer's own offset cancels.
- **Weights are not k/15.** gm·Rdeg is ~1.2, so a tap's gain tracks RL/Rdeg only loosely, and
  the cursor gain at code 15 is 0.49–0.57 over the corners (`summer` bench, schematic). The model
  takes each multiplier's 31-code table from simulation at the corner.
