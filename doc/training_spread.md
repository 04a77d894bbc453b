# How far training's end spreads (model)

The trained codes are a draw, not a point: a move of ~1 uV in the characterised front end's
operating point once changed the codes at ss_hot (cd 24 -> 11, fr 6 -> 9, ld 0 -> 4). This record
measures the distribution of the training's end on the bit-by-bit model around the logic, at the
three locked corners, and checks the rows over it.

## What was run

- **Parameter files**: `params.txt` of the `model` bench (schematic characterisation) on the cells
  of 0e3483f: tt and ss_hot by `signoff sim signoff/gwafir.toml model --corner C`; ff_cold by
  `benches/model.sh` run by hand with signoff's ff_cold header and netlist (the signoff run was
  stopped by the bench's 10-minute limit, with 13 of its 16 characterisation runs done on a machine
  at a load of ~24; the hand run took 10.2 minutes of wall time, 468 CPU-s of characterisation).
  The unperturbed trainings (slicer seed 1) end on the same codes as those benches' own trainings.
- **Trainings**: `gwafir_model train` as the model bench runs it (skew 0, the 1/16-UI skew sweep,
  the second training at the worst skew; lane 7's codes), 60 a corner, in three sets of 20:
  - *slicer*: the characterised file, slicer offsets drawn with `--seed 1..20` (other dies; seed 1
    is the bench's own run);
  - *noise*: slicer seed 1, `--perturb-noise-uv 1 --perturb-seed 1..20`: 1 uV rms (ngspice's
    vntol, its absolute voltage tolerance) added independently to every sample of every step
    response;
  - *dc*: slicer seed 1, `--perturb-dc-uv 1 --perturb-seed 1..20`: 1 uV rms on every DC level
    (y0/y1, yoff, pad levels, each vref and ladder entry) and one 1 uV rms offset on each step
    response's samples (its subtracted baseline).
  The perturbation is `model/perturb.hpp` (`gwafir_model perturb` writes the perturbed file).
- **Figures on each training's codes** (model, the worst skew, 127 PRBS7 bits): quiet, uncancelled
  and cancelled eye heights, xtalk_eye_pct, the data slicers' margin, log10_ber (an estimate with
  2 mV rms noise and 8 ps rms jitter at the summing node), the DR23 reach and FEXT left at the
  trained ft; every training also checked its own DONE on 1,024 bits a lane on its final codes
  (16 lanes, both trainings). From `gwafir_model refs` on the same codes: the victim's margin at
  each cd with the other codes held (the margin the chosen cd loses against the best cd), and the
  run of open cd codes over the bundle. The figures are taken on the perturbed responses; on the
  characterised file the same codes read the same eye within 0.01 mV (eye sub-command, tt, four
  draws).
- **Rerun**: `make training_spread` (benches/training_spread.sh on the three files, 2 trainings at
  a time, ~15-45 minutes with the machine's load; outside CI). It writes `runs.txt` (one line a
  training) and `table.md` (the tables below).

## The spread (model, 20 draws a set, 60 trainings a corner, all DONE error-free)

The two tables are `table.md` as benches/training_spread.sh wrote it in one run on the three
files (`--out build/training_spread`, what `make training_spread` runs; 180 trainings, 28 minutes
of wall time two at a time); a first run a corner gave the same figures for every training. "cd off the middle of its open run" is the trained cd's distance in codes from the middle
of the run of open cd codes (every live lane's margin > 0 on the final codes, refs) that holds it.

Codes (lane 7, the worst skew's training) and where the steps ended:

| corner | set | runs | DONE error-free | c | p | fl | fr | ld | cd | ft | t | vr | cd off the middle of its open run (max; runs > 2; runs on a closed cd) | margin lost to the cd chosen, mV (max) | cd after the first sweep | ld after the load search | worst skew, UI | train_words |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | slicer | 20 | 20 | 13..14 | -2..-1 | 5..15 | 8..15 | 0..11 | 6..21 | 0..3 | 8..10 | 6..7 | 2; 0; 0 | 4.08 | 6..22 | 0..11 | 0.6875 | 202009..226586 |
| tt | noise | 20 | 20 | 13 | -2..-1 | 5..15 | 7..15 | 0..6 | 6..21 | 0..3 | 8 | 7 | 8; 6; 0 | 3.63 | 6 | 0..6 | 0.625..0.6875 | 220441..226586 |
| tt | dc | 20 | 20 | 13 | -2..-1 | 5..13 | 8..15 | 0..2 | 6..21 | 0..2 | 8 | 7 | 8; 6; 0 | 3.30 | 6 | 0..2 | 0.625..0.6875 | 226570..226586 |
| ss_hot | slicer | 20 | 20 | 11..14 | -2..0 | 2..8 | 1..11 | 0..9 | 10..26 | 0..3 | 7..9 | 5..6 | 4.5; 1; 0 | 4.96 | 11..25 | 0..9 | 0.6875..0.75 | 205445..226579 |
| ss_hot | noise | 20 | 20 | 12..13 | -2..0 | 3..6 | 4..10 | 1..8 | 10..25 | 0..1 | 7 | 5 | 3.5; 1; 0 | 6.81 | 11 | 1..8 | 0.6875..0.75 | 204053..226577 |
| ss_hot | dc | 20 | 20 | 12..13 | -2..0 | 4..6 | 5..10 | 7 | 10..25 | 0..1 | 7 | 5 | 1; 0; 0 | 6.81 | 11 | 7 | 0.75 | 204742..226577 |
| ff_cold | slicer | 20 | 20 | 12..14 | -2..-1 | 7..15 | 11..15 | 0..15 | 16 | 0..2 | 8..10 | 8..9 | 0.5; 0; 0 | 8.04 | 16..17 | 0..15 | 0.5625..0.6875 | 210191..226576 |
| ff_cold | noise | 20 | 20 | 14 | -2..-1 | 9..15 | 14..15 | 3..6 | 16 | 0..3 | 9 | 8 | 0.5; 0; 0 | 8.61 | 16 | 3..6 | 0.625 | 210190..226576 |
| ff_cold | dc | 20 | 20 | 14 | -2..-1 | 10..15 | 15 | 3..6 | 16 | 0..2 | 9 | 8 | 0.5; 0; 0 | 4.84 | 16 | 3..6 | 0.625 | 210190..224527 |

Figures on each training's codes (min..max over the set; in brackets the count that meets the limit):

| corner | set | quiet eye mV | uncancelled mV | cancelled mV (lane row >= 120: met) | xtalk_eye_pct (>= 80: met) | margin mV (lane row >= 60: met) | log10_ber (<= -12: met) | fext_left_pct (<= 50: met) | fext_reach (>= 2: met) | train_words (<= 262144: met) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | slicer | 199.76..216.94 | 183.53..199.41 | 190.79..214.31 (20/20) | 95.37..99.86 (20/20) | 93.56..105.75 (20/20) | -453.63..-197.99 (20/20) | 50.09..61.69 (0/20) | 1.56..4.568 (15/20) | 202009..226586 (20/20) |
| tt | noise | 182.98..200.28 | 179.76..189.29 | 180.88..199.4 (20/20) | 95.52..99.74 (20/20) | 86.3..96.38 (20/20) | -350.75..-137.53 (20/20) | 50.71..61.23 (0/20) | 1.56..4.569 (18/20) | 220441..226586 (20/20) |
| tt | dc | 182.97..200.15 | 179.76..189.27 | 180.88..198.63 (20/20) | 96.09..99.74 (20/20) | 86.3..96.25 (20/20) | -331.93..-148.83 (20/20) | 50.71..61.23 (0/20) | 2.253..4.569 (20/20) | 226570..226586 (20/20) |
| ss_hot | slicer | 126.13..175.33 | 118.25..164.55 | 123.16..173.92 (20/20) | 94.98..99.72 (20/20) | 59.42..83.02 (19/20) | -262.91..-128.38 (20/20) | 56.4..86.34 (0/20) | 2.463..6.913 (20/20) | 205445..226579 (20/20) |
| ss_hot | noise | 140.2..167.52 | 137.5..151.73 | 135.59..159.63 (20/20) | 95.3..99.85 (20/20) | 66.38..73.88 (20/20) | -198.7..-123.45 (20/20) | 72.09..85.16 (0/20) | 4.565..6.915 (20/20) | 204053..226577 (20/20) |
| ss_hot | dc | 140.2..167.52 | 137.51..151.72 | 135.59..159.63 (20/20) | 95.29..99.28 (20/20) | 66.38..73.89 (20/20) | -193.17..-123.43 (20/20) | 72.08..85.16 (0/20) | 4.567..6.913 (20/20) | 204742..226577 (20/20) |
| ff_cold | slicer | 202.19..238.84 | 187.04..221.99 | 197.92..234.47 (20/20) | 95.49..99.51 (20/20) | 95.03..116.11 (20/20) | -563.49..-257.21 (20/20) | 42.49..57.82 (15/20) | 1.078..2.32 (5/20) | 210191..226576 (20/20) |
| ff_cold | noise | 220.55..238.64 | 217.01..220.94 | 218.37..236.73 (20/20) | 93.84..99.47 (20/20) | 104.26..115.28 (20/20) | -520.72..-284.02 (20/20) | 42.55..60.63 (16/20) | 0.736..2.32 (8/20) | 210190..226576 (20/20) |
| ff_cold | dc | 220.56..238.64 | 217.02..220.93 | 218.36..236.78 (20/20) | 94.36..99.47 (20/20) | 107.04..112.85 (20/20) | -522.89..-356.26 (20/20) | 42.55..57.83 (14/20) | 1.077..2.32 (2/20) | 210190..224527 (20/20) |

Limits: xtalk_eye_pct, train_words and log10_ber are the model bench's locked rows; fext_left_pct
and fext_reach its DR23 rows; the cancelled eye (120 mV) and the margin (60 mV) are the transistor
lane's rows, read here on the model as an indication only.

## Rows over the distribution

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| xtalk_eye (>= 80 %) | met on 60/60, least 95.37 | met on 60/60, least 94.98 | met on 60/60, least 93.84 |
| training (<= 262,144 words) | met on 60/60, most 226,586 | met on 60/60, most 226,579 | met on 60/60, most 226,576 |
| ber_estimate (<= -12) | met on 60/60, worst -137.5 | met on 60/60, worst -123.4 | met on 60/60, worst -257.2 |
| dr23_tap_reach (>= 2) | **missed on 7/60** (1.56 at ft 3) | met on 60/60, least 2.46 | **missed on 45/60** (0.74-1.08 at ft 1-3) |
| dr23_fext_left (<= 50 %) | missed on 60/60 (50.1-61.7) | missed on 60/60 (56.4-86.3) | met on 45/60 (42.5-60.6) |
| lane eye height (>= 120 mV), model's cancelled eye | 60/60, least 180.9 | 60/60, least 123.2 | 60/60, least 197.9 |
| lane margin (>= 60 mV), model's margin | 60/60, least 86.3 | **59/60**: 59.42 (slicer seed 11) | 60/60, least 95.0 |

The model bench's one training (slicer seed 1) met the reach at tt (4.57) and read a margin of
73.9 mV at ss_hot: over the draws the reach misses at tt where the trim search trains ft 3, and
one die in twenty at ss_hot reads a model margin below the lane's 60 mV.

## What moves, and why (model traces, rtl read)

Each training's victim trace (`trace.dat`, every 64 words) was compared with the unperturbed
one's; the first difference names the step where the paths part.

1. **FINAL's clock re-centre picks between two equal eyes a UI apart.** The cd range spans
   1.6-2.4 UI, so it holds the eye twice. At ss_hot the victim's margin is 73.89 mV at cd 12 and
   73.38 mV at cd 25 (codes of the unperturbed training, other codes held), and the bundle's open
   runs are cd 6..17 and 19..30, twelve codes each; `rtl/cd_window.sv` keeps the widest run and
   the lower of two equal ones, so the tie is settled by edge codes whose margin is under 1 mV
   (the victim's 0.89 mV at cd 17, 0.45 mV at cd 31). Of the 40 perturbed trainings at ss_hot,
   21 ended on cd 24-25 and 19 on cd 10-12; 14 of the 40 first parted from the unperturbed trace
   at word 175,104, in FINAL's sweep, with cd 12 -> 25 (6 never parted, 10 parted in LEVEL, 8 in
   the FEXT step, 2 later in FINAL). The move costs little margin by itself
   (0.5 mV at ss_hot; the most any draw lost against its best cd: 4.1 mV tt, 6.8 ss_hot, 8.6
   ff_cold), but every loop then re-adapts from another place and ends elsewhere (below). This is
   the cd 24 -> 11 seen before at ss_hot.
2. **p, fl and fr freeze wherever their dither stands.** At FINAL's end c takes its mean over the
   last 256-word window; p, fl and fr keep the code they hold (read in `rtl/sslms.sv`; shown here
   for p). ss_hot dc seed 1:
   p sat at -1 on 62% of FINAL's trace rows and at 0 on 38%, and ended at 0; slicer seed 11: -1 on
   62%, -2 on 38%, ended at -2. One post code off costs the eye (eye sub-command, same codes, p
   set to its majority code): tt dc seed 1 180.88 -> 192.56 mV, margin 86.30 -> 95.04 mV; ss_hot
   slicer seed 11 123.16 -> 135.51 mV, margin 59.42 -> 63.93 mV; ss_hot slicer seed 3 149.00 ->
   159.38 mV; ss_hot dc seed 1 148.44 -> 152.63 mV. At tt 14 of the 40 perturbed trainings ended
   on p = -2 (quiet eye 183 against 200 mV).
3. **The level loop leaves c anywhere in its band.** c follows dLev with t moving when c's mean
   leaves the band 12..14 (half a code of hysteresis); the die's error-slicer offset sets where the
   '1' level sits against dLev, so c ends at 11-14 over the dies at ss_hot (13-14 tt, 12-14
   ff_cold), about 14 mV of quiet eye a code at ss_hot. On slicer seed 11 c sat at 12 on 57% of
   FINAL's rows, but its last 256-word window's mean rounded to 11: with p at -2 this is the draw
   whose margin reads 59.42 mV.
4. **The searches on flat counts.** The load search (ld, the widest run at the least tail count)
   ends on ld 0..11 at tt, 0..9 at ss_hot and 0..15 at ff_cold over the dies; the eye follows c
   rather than ld (tt slicer set: quiet eyes 200.3-216.9 mV on ld 5-11, 200.1-216.7 mV on ld 0-2). The FEXT trim search (least
   tail count, lower ft on a tie) ends on ft 0..3: at tt the 7 draws on ft 3 read a reach of 1.56,
   and at ff_cold every ft above 0 reads below 2 (the trim's faster settings trade gain for speed;
   pending rows fext_trim, dr23_tap_reach).
5. **vr's window mean, the worst skew and LEVEL's end.** At tt the paths part in LEVEL: of the 40
   perturbed trainings, 14 first at word 11,200 (vr 15 -> 14), 12 at LEVEL's end (at word 18,624
   against 35,008, with ld and es), 10 on p at word 13,504, 3 later and 1 never. At ff_cold the clock never moved (cd 16
   on all 60); there 18 of the 40 perturbed trainings first parted in LEVEL at word 13,312 with vr
   9 -> 8, and all 40 ended on vr 8 where the unperturbed one ended on 9: vr takes the rounded mean
   of its wander at LEVEL's end (`vr_fix`), and the unperturbed wander's mean sits on a rounding
   edge. Two 1/16-UI skews with near-equal eyes swap as the worst (0.625 / 0.6875 UI at tt,
   0.6875 / 0.75 at ss_hot), so the second training runs at another skew; and LEVEL ends at the
   end of an es half once the loops rest, which 1 uV can move by a half (ss_hot noise seed 3
   parted at word 18,624 there).

## Fixes proposed (rtl/, not changed here)

- **cd (rtl/cd_window.sv, rtl/seq.sv):** FINAL's re-centre keeps the run that holds the present cd
  (the first sweep's eye) unless another run is wider by two codes or more, so the bundle does not
  jump a UI on a tie; the first sweep may keep its rule. Expected (not run): the split at FINAL's
  sweep, first on 14 of the 40 draws of 1 uV at ss_hot, goes.
- **p, fl, fr (rtl/sslms.sv):** at FINAL's end each takes its window mean as c does, and the
  window covers the dither (4,096 words of FINAL's 16,384 rather than 256). Expected from item 2
  (the eye sub-command with p set to its majority code, not a training with the change): 4-12 mV
  of eye and up to 8.7 mV of margin on the draws that froze off their majority, and ss_hot slicer
  seed 11 at 63.93 mV of margin instead of 59.42.
- **ft (rtl/dsearch.sv):** among trim settings whose tail counts lie within the counts' own spread,
  keep the lowest ft (the most reach): the reach row is missed at tt only on ft 3, at ff_cold on
  every ft but 0. It trades against the FEXT left (at tt 61.2% at ft 0, 50.7% at ft 1).

## Not run

- No transistor lane ran on the spread's codes: the lane rows here are the model's figures.
- The model is noiseless and its slicers have no metastability; a training on the chip adds the
  noise's own draw, which this study does not model. One perturbation size (1 uV) was run.
- The fixes proposed were not tried: their effects above are read off the trained codes, not
  trained.
