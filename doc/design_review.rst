gwafir: design-review findings and the runs that show them
============================================================

Every finding of gwafir's design reviews stands in the one table below: its failing case, its
severity, its fix (or the reason for none), the run that covers it and its status. The fixes are
folded into the architecture, whose sections the fix column follows; no limit of the
specification was eased by any of them.

The reviews, in the order they were held:

- **DR1-DR11**, the design review of the architecture, before any circuit was drawn: three
  reviews by reading and hand calculation, each hunting one kind of failure across the whole
  plan: ordinary operation (O), limits, errors and mode changes (L), budgets (B). The letters
  after each id name the reviews that found it. Kit figures used there: res_high_po body
  325 ohm/sq (+45/-48% at the resistor corners), TC1 +0.514e-3/K, so x1.206 at ss_hot and
  x0.826 at ff_cold; heads +/-12.5%; MIM +/-11.5%.
- **R2.1-R2.4**, the second review of the plan: four cases found by reading the plan and the
  specification, each worked through by the shortest run or calculation that shows it. Each is
  now carried by a DR finding (named in its row), whose fix the architecture states.
- **DR12-DR19**, the review of the first lane (tt, ss_hot, ff_cold on schematics, hand-chosen
  codes): its cells, benches and pending list were read, and the ``lane`` bench was rerun at tt
  with its neighbours and codes changed (schematic, 136 PRBS7 bits each, error-free): quiet
  neighbours 188 mV / 0.936 UI; switching as the bench then timed them 175 mV / 0.936 UI;
  250 ps later 187 mV / 0.864 UI; 250 ps later with fl = fr = +5, 176 mV / 0.892 UI; with -5,
  175 mV / 0.836 UI. An independent eye and energy computation on the same waveforms gave the
  project's figures to the printed digit.
- **DR20-DR24**, one review of the plan after the first lane (architecture sects. 3-9), by
  reading and hand calculation given the specification, the plan and the measured figures;
  each case was worked against the plan, the project's cells and the kit's Magic technology
  file.
- **DR25-DR30**, the review after the logic and the model (trained codes at three corners): the
  cells, RTL, model, benches and pending list were read; a clean-clone CI run with an empty HOME
  on 8 cores (an earlier commit than 0f185fc: SIGNOFF OPEN, 61 of 68 spec items, the 7 failures
  all pending, 3 of 3 faults caught, 56 min 25 s of wall time, 336 CPU-minutes); an independent
  eye, margin and linearity computation on that run's waveforms and gain tables (equal to the
  project's figures within 1.5 mV and 0.01%); a synthesis of the controller to sky130hd (69,234
  cells, 11,295 flip-flops, 0.63 mm² of cells); logic runs at other couplings and skews, and the
  lane at a corner outside CI.
- **R3.1-R3.5**, one review of the revised plan (DR25-DR29 as first written, the next pieces of
  work and the built cells), by reading and hand calculation; each finding is carried by a DR
  row (named in its row).

Columns
-------

**Severity.** *high*: a locked row of the specification fails, or the lane can fail in use
(wrong bits, no training, a fault left unflagged). *medium*: a block budget of the
architecture, one of the project's own rows, or a check of the project itself (a fault, a sweep)
is missed. *low*: documentation only.

**Covering run.** The bench (``signoff sim signoff/gwafir.toml BENCH --corner C``, or
``make bench B=BENCH CORNER=C``) and its row, a ``make`` target, or a case of a bench, with
its figures at tt / ss_hot / ff_cold. Unless the cell says otherwise the figures are from the
CI run of 0f185fc (``.ci/run`` in a clean clone of commit 0f185fc with nothing beside it, on 8
cores: ``signoff run`` at the three corners, the planted faults and the project's tests; it ended
SIGNOFF OPEN in 22.6 minutes, 61 of 68 spec items passed, the 7 failures all in
``signoff/pending``, 3 of 3 faults caught, every test passed; the logic, reset and mismatch rows
at tt only), on the transistor schematics (ngspice on the kit's models) or on the
model (the bit-by-bit model around the Verilated logic, characterised at the corner), as the
cell says. No block is drawn or extracted yet. The lane runs on the codes that the logic trained
on the model at that corner, with both neighbours switching at the model's worst skew; each
lane run compares 128 bits, which proves no low error rate. A run that does not exist is
written "not run", with its reason.

**Status.** *met*: every covering run exists and its figures meet the limit at the corners
named. *partly met*: some covering runs exist and meet; the rest (named) are open. *open*: the
fix is being built; the covering run named is the one that will show it; its figures are
entered when the run exists. Every open part also stands in ``signoff/pending``.

The table
---------

.. list-table:: Design-review findings of gwafir
   :header-rows: 1
   :widths: 6 26 6 24 30 8

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covering run
     - status
   * - DR1 (O, L, B)
     - Summing-node DC headroom: with no tail, each multiplier's DC flows through RL; four taps
       at code 15 drop 0.7-2.2 V, so at ss_hot the sum CM falls to 1.0 V or less and the
       cascodes leave saturation. ``summer_bw`` would be measured in triode, and code tables
       taken with the other taps at 0 would describe another operating point.
     - high
     - Sources that hold the sum CM at ``vcms`` for every code set; RL carries signal only
       (DC drop 0.15 V or less); their drains counted in the bandwidth. As built: a fixed drop
       on RL, a degenerated NMOS sink a side under a slow two-way CMFB, and each unit's own
       PMOS bleed (R2.4).
     - ``summer`` bench, row ``dr1_sum_cm`` (at most 50 mV from vcms at all +15, all 0 and
       cursor +14 alone): worst 10.7 / 16.9 / 7.4 mV (tt / ss_hot / ff_cold). ``lane`` bench
       ``sum_cm_v`` on the trained codes: 1.345 / 1.288 / 1.405 V. Schematic, CI run of
       0f185fc.
     - met
   * - DR2 (O, L, B)
     - Vref at 0.75 VDD misses the loaded mid-level: the fine lines' 3 dB at 1 GHz is mostly
       conductor loss (Rdc 15-25 ohm), so '0' is about 1.05 V and the mid-level 1.425 V, 75 mV
       off against a 25 mV budget; the kit's Rt/Rd spread adds 19-33 mV at ss_hot. The error
       slicer sees only '1's, so nothing removes it, and a model of step differences drops it.
     - high
     - Divider ratio at the loaded mid-level, the channel's Rdc included; the driver's poly
       carries 80% of Rout or more, so it tracks ``rx_term``; the model keeps the simulated DC
       levels (``y0_*``, ``y1_*``, ``yoff_mv``, ``vref_mv`` of its parameter file).
     - ``lane`` bench, rows ``dr2_vref_offset_lo`` / ``_hi`` (+/-25 mV), on the trained vr
       (7 / 5 / 8): -9.9 / -19.5 / -11.3 mV. ``vref_gen`` bench, vr = 8 against the computed
       mid-level: +3.7 / +13.2 / -8.2 mV. The model's DC levels against the transistors:
       ``model`` bench, row ``model_front_end_fit`` (at most 10%): 3.57 / 4.66 / 3.25% rms
       error on a PRBS7 front-end transient, bias 0.06 / 0.33 / -0.30 mV. Schematic and
       model, CI run of 0f185fc. Mixed lots: DR15.
     - met
   * - DR3 (O)
     - The clock receiver sliced against the data vref: a 75 mV error on a near-sinusoidal
       +/-0.3 V 1 GHz clock moves each crossing 30-40 ps, a duty error of 6-8% against 3%,
       which half-rate sampling turns into an even/odd offset.
     - medium
     - ``clk_rx`` references its own pad's mean through a kit RC low-pass.
     - ``clk_rx`` bench, row ``dr3_clk_rx_duty`` (3% or less, the pad's DC level moved by 75
       mV): 0.08 / 0.02 / 0.13%; ``clk_buf`` bench, row ``dr3_ck_duty`` (CMOS ck, its CML
       input from a bench source): 0.01 / 0.21 / 0.41%. Schematic, CI run of 0f185fc.
       Through the whole clock path the model characterisation's clock deck saw ckb after ck
       vary with cd at ss_hot, a 5.3% duty error at cd = 31 (a signoff run on the present
       clk_buf before 0f185fc; that run prints one ckb delay, so the CI run holds no figure of
       it; ``signoff/pending``, ``ck_duty_cd``); the model takes one ckb delay.
     - met on its rows; the whole path at cd = 31 open (pending)
   * - DR4 (O, L, B)
     - The circular clock-delay window: five bits span 1 UI only at ff_cold; at tt the range
       is about 1.3 UI and 1.5-1.8 UI at ss_hot, so wrapping code 31 onto 0 joins runs 150 ps
       or more apart and centres the clock 25 ps from an eye edge.
     - high
     - Range 800 ps or more (1 UI plus the eye) and step 26 ps or less at ff_cold, still five
       bits; no wrap: the centre of the widest run of passing codes in the AND of locked
       lanes' masks, both ends of the range counting as failures, at least one real failure
       required (R2.3).
     - ``clk_dly`` bench, rows ``clkdly_range``, ``clkdly_step`` (ff_cold),
       ``clkdly_monotonic``: range 979 / 1145 / 800.8 ps, largest step 25.98 ps at ff_cold, monotonic
       (schematic, CI run of 0f185fc). The window search: ``logic`` cases ``dr4_clk16`` and
       ``dr4_clk24`` (clock-delay tables of 1.6 and 2.4 UI: cd within one code of the eye
       centre) pass (model around the Verilated RTL, same run); the RTL unit bench
       ``tests/rtl/tb_search.sv`` (a run touching code 0, one touching 31, two runs, no
       failure at all) passes (``make test``, Icarus, same run).
     - met
   * - DR5 (O)
     - Sweeps jump cd by up to 31 codes (about 650 ps) while ck, ck250 and ck125, which clock
       the controller itself, follow ``clk_dly``: runt pulses, divider metastability and
       corrupted state, unseen by a Verilated bench with ideal clocks.
     - high
     - cd moves one LSB a word in either direction.
     - ``clk_buf`` bench, row ``dr5_min_pulse`` (400 ps or more when the input's phase steps
       by 26 ps): 474 / 472 / 470 ps (schematic, CI run of 0f185fc). cd never moves
       more than one code a word: every ``logic`` case checks it (largest step 1 in each of
       the 19 cases, same run) and the Verilator bundle bench (``bundle_cd_centre``: largest
       step 1, ``make test``, same run). A transistor run of ``clk_dly`` switching its own code is no
       bench: a scratch run at tt saw the first ck edge after a bit-4 move come 69 ps late
       (``signoff/pending``, ``clk_dly_code_settle``).
     - partly met; clk_dly's code step on transistors open
   * - DR6 (O)
     - ``rx_in`` at 1.5 mA or less with a 1.3-1.5 V CM forces 400-670 ohm loads into about
       225 fF (cursor multiplier, delay line, own drains, two neighbours' ``cr_diff`` over
       300 um): 1.1-1.8 GHz, about 3 dB more at Nyquist that one post tap cannot remove.
     - high
     - Loads about 250 ohm, 3 mA or less, bandwidth 2.5 GHz or more into the real loads.
     - ``rx_in`` bench with the real cursor multiplier, the neighbours' FEXT paths and the
       delay line's input, rows ``dr6_rx_in_bw`` (2.5 GHz or more; the lower of the first -3 dB
       crossing and the one-pole bandwidth that loses as much at 1 GHz, so that a shelf just
       above -3 dB cannot read as 18 GHz) and ``rx_in_current`` (3 mA or less, tt): 3.35 / 2.83
       / 4.00 GHz; 2.84 mA at tt (schematic, CI run of 0f185fc). Under that measure the
       first build's degeneration MIM (w=l=4.5) gave 2.10 GHz at ss_hot; w=l=6 puts the zero
       near the output pole (``doc/failures.md``).
     - met
   * - DR7 (L)
     - The dLev loop moved only at cursor +15 or +1, so any cursor code 2-14 was a resting
       point; from t = 0 the cursor stalls at 2-3 and the eye is 50-65 mV.
     - high
     - dLev (ladder code t) moves on the mean of c over 256 updates, up below 12 and down
       above 14 (DR21 widened the first fix, up at 12 or less and down at 15); t resets
       mid-scale.
     - ``logic`` cases ``dr7_t0`` and ``dr7_t31`` (t from 0 and from 31 through register
       INIT): t settles in LEVEL and every lane's cursor ends at 12-14; both pass (model
       around the Verilated RTL, CI run of 0f185fc). Trained cursor codes on the
       characterised corners: 13 / 12 / 14 (``model`` bench, same run).
     - met
   * - DR8 (L)
     - A lane that never locks empties the bundle's window intersection (every lane
       ``no_eye``), and its neighbours' FEXT taps random-walk on its wrong decisions to +/-15,
       raising a false ``fext_reach``.
     - high
     - A lock bit a lane; unlocked lanes left out of the intersection and flagged by number;
       a FEXT tap adapts only while its aggressor is locked, else holds 0 (edge lanes' outer
       taps too).
     - ``logic`` case ``dr8_dead1`` (lane 3 stuck at '1') and ``dr24_dead0`` (lane 12 stuck
       at '0'): the other 15 train, the dead lane is flagged in ``unlocked``, the taps
       towards it stay 0, no false ``fext_reach``; both pass (model around the Verilated
       RTL, CI run of 0f185fc). The flag now comes from a reach probe at the end of
       FINAL (below, "Changes from the architecture"); a probe whose aggressor unlocks raises
       nothing and reads back as undecided.
     - met
   * - DR9 (B)
     - FEXT lands on the crossings: at the eye centre it is 0.6-1.2% of swing, so a CR
       capacitor ten times too small moves ``xtalk_eye`` only to 90-94%, and a fault aimed
       there would not be caught; the width budget gave FEXT nothing and spent 0.14 UI on
       clock terms that never enter a summing-node fold.
     - medium
     - The model-row fault is the ladder's threshold outputs crossed (training fails); the CR
       slip is a recorded ``make sweep`` case; FEXT moves to the width budget, clock terms to
       the sampling margin (DR14).
     - ``[[fault]]`` ``ladder_crossed`` (the ladder's outputs crossed) on the row
       ``training``: caught at every corner in the CI run of 0f185fc (the training times out in
       LEVEL after 41,093-41,108 words with t at 31 and vr at 0, FAIL, so no ``train_words`` is
       printed; model). The CR capacitor ten times too small: the ``make sweep``
       record (``doc/sweep.md``, tt, schematic and model, run by hand outside CI): on the
       FEXT path as it stood before its gain stage, ``cr_diff``'s in-band R*C fell to 0.11
       of the tree's, ``fext_left_pct`` rose from 44.8 to 95.6% (caught by
       ``dr23_fext_left``), and the model's ``xtalk_eye_pct`` moved from 99.1 to 94.8% (the
       locked row still met, as DR9 expects). On the present path (``PARTS=slip bash
       benches/sweep.sh`` by hand on the code of eec59e7, tt): ``cr_tau_lo`` 22.27 -> 8.94 ps,
       ``dr23_tap_reach`` 4.58 -> 0.249 and ``dr23_fext_left`` 61.0 -> 77.7% (all three
       missed: caught), ``xtalk_eye`` 97.22 -> 99.41% (met, as DR9 expects).
     - met (fault and CR slip)
   * - DR10 (B)
     - ``rx_term`` at +/-15% and Rout at +/-10% are beyond res_high_po's spread: +17 to +21%
       at ss_hot, -15 to -17% at ff_cold; a 40% FET share gives Rout 66 / 38 ohm.
     - medium
     - Bounds restated as the kit's spread (-18/+21% of 50 ohm, 41.0-60.5 ohm); poly 80% of
       Rout or more.
     - ``sst_drv`` bench (``rout_pd_ohm``, ``rout_pu_ohm``) and ``rx_term`` bench
       (``rt_ohm``), rows ``dr10_*``: pull-down 49.95 / 60.06 / 41.33 ohm, pull-up 49.96 /
       59.23 / 41.95 ohm, Rt 49.98 / 59.47 / 41.93 ohm, all within 41.0-60.5 ohm, with
       0.3-0.4 ohm to spare at the ends (schematic, CI run of 0f185fc). The pull-down leg's
       NMOS is about 3% of Rout, not 20% (``doc/failures.md``).
     - met
   * - DR11 (B)
     - The energy sub-budgets did not add up (receiver 8.6-12.2 pJ/bit before the slicers
       against 10; the clock line's termination alone 8.1), and the neighbours' terminations
       on ``vdd_rx`` would add 16.2 pJ/bit (49-55 in all, against the 55 limit).
     - medium
     - Re-budgeted: data driver 8.5, receiver 16, clock path 15, about 40 pJ/bit; the
       neighbours' terminations and stages on a supply that is not counted (``vdd_nb``).
     - ``lane`` bench, each supply's share beside ``energy_pj_per_bit`` (row ``energy``, 55
       pJ/bit or less at tt), on the trained codes: 44.10 pJ/bit at tt (driver 2.02,
       receiver 25.23, clock path 16.84); 36.31 at ss_hot, 62.06 at ff_cold (schematic,
       CI run of 0f185fc). The receiver (now with the two FEXT gain stages, about 4.9
       pJ/bit, and the slicers' preamplifiers) and the clock path exceed their sub-budgets
       (``signoff/pending``, ``energy_shares``).
     - partly met; shares over budget
   * - R2.1
     - FEXT taps trained at the eye centre: microstrip FEXT is the aggressor's derivative and
       lands on the crossings; at the eye centre it is a few mV against the residual ISI and
       the cursor's steps, so sign-sign updates of fl and fr taken there carry almost no
       information. The taps would wander or rest near 0, the eye rows would still pass (the
       lane at tt is error-free with both FEXT taps at 0: 136 bits, 175 mV, 0.94 UI), and
       ``fext_reach`` could not see coupling beyond reach.
     - high
     - First rule (recorded with the logic's pending item): train fl and fr on samples where
       the victim bit does not change, against the aggressor's transition, with cd moved
       towards a pass-window edge and c, p, t frozen. Replaced by DR23's: SS-LMS at the final
       sampling phase, the regressor the aggressor's transitions at the bit boundaries either
       side of the sample, because training at a moved cd serves another phase and trades
       height for width (DR12, DR23).
     - Carried by DR12 and DR23: the FEXT taps train at the final sampling phase
       (``rtl/sslms.sv``); ``logic`` cases ``dr12_skew0`` and ``dr12_skew05`` pass; the
       ``model`` bench trains fl, fr = +8, +14 / +4, +5 / +15, +15 at the worst skew (CI run
       of 0f185fc).
     - met (training rule); the tap's timing open under DR23
   * - R2.2
     - A fixed vref against TX and RX dies of different resistor corners: with the measured
       ends of the spread (driver Rout 60.1 or 41.3 ohm, termination 41.9 or 59.5 ohm, line
       22 ohm) the loaded '0', VDD (Rd + Rdc) / (Rd + Rdc + Rt), is 1.191 V or 0.928 V at
       1.8 V and the mid-level 1.496 V or 1.364 V, against the divider's 0.7917 VDD =
       1.425 V: -71 mV or +61 mV, against 25 mV. Every bench corner gives both dies one
       corner, so no row sees it.
     - high
     - A trained vref: DR15.
     - Carried by DR15.
     - partly met (DR15)
   * - R2.3
     - The clock search rejecting a good, wide eye: the clock delay's range at ff_cold is
       800.8 ps (``clk_dly`` bench), so a run of passing codes closed by failures at both ends
       is certain only while the pass width stays under about 300 ps; a wide eye leaves its
       run open at the range's ends, and a search that needs two failing edges finds no eye.
     - high
     - Both ends of the cd range count as failures; the centre of the widest run that has at
       least one real failing code (DR4).
     - Carried by DR4 (its ``logic`` cases and the RTL unit bench's masks: a run touching
       code 0, one touching 31, two runs, no failure at all; all pass in the CI run of 0f185fc).
     - met
   * - R2.4
     - The summing node's CM with PMOS bleeds alone: a load to VDD that must drop 0.45 V to
       vcms cannot be held by sources that only add current.
     - high
     - A fixed drop on RL, a degenerated NMOS sink a side under a slow CMFB that works both
       ways, and each multiplier unit's own PMOS bleed (DR1).
     - Carried by DR1 (``summer`` bench, row ``dr1_sum_cm``: 10.7 / 16.9 / 7.4 mV against 50
       mV, CI run of 0f185fc); the ``mult`` bench measures each multiplier with the other
       taps at 0 and at +15.
     - met
   * - DR12
     - The canceller is in the lane but not shown at work: both FEXT taps at 0, and the
       neighbours' timing an accident of the bench (their sources edge-aligned with the victim
       driver's input, so the pre-driver delay skews them). Moving them 250 ps turns a 7%
       height loss into a 0.07 UI width loss; hand-set taps of +/-5 cost 11-12 mV of height
       there. A row that passes at one accidental skew says nothing of the bundle, whose lanes
       arrive skewed (deskew is later work).
     - high
     - Neighbours timed at the TX pads, then skewed by s_a; the model sweeps the skew in
       1/16 UI and prints quiet, uncancelled and cancelled eyes at the worst; the lane runs
       there on trained codes; the FEXT taps train at the sampling phase, where the worst skew
       puts the FEXT (DR23).
     - ``model`` bench at every corner (row ``xtalk_eye``, 80% or more): 97.22 / 99.57 /
       99.01% at worst skews 0.6875 / 0.75 / 0.6875 UI; quiet / uncancelled / cancelled eyes
       200.2 / 185.1 / 194.6, 153.5 / 139.7 / 152.8, 238.6 / 221.3 / 236.2 mV (model, 127
       bits, CI run of 0f185fc). ``lane`` bench with the neighbours timed at the TX pads
       plus the worst skew, on the trained codes: error-free, 128 bits at each corner
       (schematic, same run). ``make xtalk_tt``'s three cases at tt (run by hand outside CI
       on the cells of 0e3483f, the cells of 0f185fc, on the codes the training of e92c844
       gave: fl +7, fr +15, ld 2; schematic, 128 bits each, error-free): quiet 203.8 mV,
       fl = fr = 0 189.9 mV, trained taps 187.0 mV; margins 95.4 / 83.3 / 90.9 mV.
       ``logic`` cases ``dr12_skew0`` and ``dr12_skew05`` pass (CI run of 0f185fc).
     - met
   * - DR13
     - Summer bandwidth 1.45 GHz at ss_hot against 1.4 GHz, a limit that holds after
       extraction, on 30 fF of estimated wire a side. The reference multiplier lost 18% of its
       bandwidth to layout; the summing node carries 60 cascode drains, three slicers and the
       CMFB a side.
     - high
     - Wire loads from a floorplan sketch; first set at 1.65 GHz or more at ss_hot on the
       schematic before drawing, raised by DR22 to 1.71 GHz with the sump-sumn coupling.
     - ``summer`` bench at ss_hot with the floorplan's wire loads and the sump-sumn coupling
       (row ``dr13_summer_bw_sch``, 1.71 GHz or more; the locked ``summer_bw``, 1.4 GHz,
       holds after extraction): 1.93 GHz on the schematic (2.25 / 2.57 GHz at tt / ff_cold;
       CI run of 0f185fc). The drawn summer's extracted figure (``signoff/summer.toml``)
       against the prediction: not run (no layout yet).
     - partly met; extraction open
   * - DR14
     - The eye height (lowest '1' minus highest '0' at the best phase) ignores where the data
       slicers sample and their threshold: a 26 mV summing-node offset (a 74 mV vref error
       through ``rx_in`` and the cursor) leaves it unchanged while one side of the sampling
       margin loses 26 mV.
     - high
     - ``eye_margin_mv``: the opening about 0 V at the data slicers' sampling instants (ck
       and ckb rising edges plus the slicer's aperture), both sides, the smaller kept. The
       slicer offset's 3 sigma (24 mV) comes off this margin (architecture sect. 7).
     - ``lane`` bench ``eye_margin_mv``, row ``dr14_eye_margin`` (60 mV or more), on the
       trained codes at the worst skew: 91.1 / 74.4 / 106.1 mV (schematic, CI run of
       0f185fc).
     - met
   * - DR15
     - (R2.2, left open.) TX and RX dies at opposite resistor limits move the loaded
       mid-level -71 / +61 mV from a fixed divider, against 25 mV.
     - high
     - ``vref_gen`` trim ``vr`` (about +/-90 mV in steps of 12 mV or less, monotonic; vr = 8
       the divider's own point); an offset loop moves vr so that '0' samples, tested with the
       error slicer's inputs reversed (``es`` = 1), sit at -dLev while the cursor loop holds
       '1's at +dLev. (The first fix swapped the ladder's outputs with a sign bit ``ts``;
       DR20 replaced it with ``es``.)
     - ``vref_gen`` bench, rows ``dr15_vref_trim_*``: below / above vr = 8 -89.9 / +78.7,
       -85.4 / +74.7, -94.4 / +82.6 mV; largest step 11.24 / 10.68 / 11.80 mV; monotonic
       (schematic, CI run of 0f185fc). The offset loop trains vr = 7 / 5 / 8 and the lane's
       vref lands -9.9 / -19.5 / -11.3 mV from the mid-level (DR2). A ``logic`` case with a
       70 mV offset: not among the cases (the DR20 cases add +/-8 mV at the error slicer).
       The mixed-lot transistor lane (TX driver and RX termination at opposite resistor
       limits; ``make mixed_lots``, run by hand outside CI on the code of eec59e7,
       ``doc/mixed_lots.md``; schematic, 128 bits each): TX high / RX low error-free, vref
       offset -5.7 mV (trained vr 12); TX low / RX high error-free, -3.2 mV (vr 3); a fixed vr =
       8 would leave -53.7 / +48.2 mV.
     - partly met; the 70 mV logic case not built
   * - DR16
     - The specification asks for ``doc/design_review.rst`` as one short table (failing case,
       severity, fix, covering run); the project held DR1-DR11 in ``docs/review.md`` without
       severity and the second review's cases as prose, in two document folders.
     - low
     - One table in ``doc/design_review.rst`` with every finding; ``docs/`` merged into
       ``doc/``.
     - This file; no ``docs/`` folder is left. It renders with docutils 0.19
       (``rst2html.py``, run by hand; not part of CI).
     - met
   * - DR17
     - The specification says circuits are hand-written SPICE; ``mult``, ``ladder`` and
       ``clk_dly`` are written by C++ programs (a schematic writer), and the planted
       ``mult_msb7`` fault edits generated text.
     - medium
     - Each hand-written as a unit subcircuit instanced by hand, each instance on its own
       line, with its sizing reasons; the generators removed.
     - Every cell is hand-written: the generators (``cells/gen/``) are removed, and
       ``mult``, ``ladder`` and ``clk_dly`` are unit subcircuits instanced by hand, each
       instance on its own line. Their benches in the CI run of 0f185fc: ``mult`` monotonic with linearity
       error 0.081 / 0.096 / 0.131%; ``ladder`` 357 / 333 / 380 mV, monotonic; ``clk_dly``
       979 / 1145 / 800.8 ps. The ``mult_msb7`` fault (an MSB stage of 7 units, its cascode sized for 7)
       on ``mult_monotonic``: caught in the same run (2 steps that do not rise, at each corner). A before-and-after comparison at tt was not
       recorded.
     - partly met; the before-and-after comparison not recorded
   * - DR18
     - "Slicers untrimmed" is a condition of every lane row, but the slicer's offset sigma
       (budget 8 mV) is only a Pelgrom estimate (5.3 mV); the model draws offsets from it.
     - medium
     - A 20-sample fixed-seed mismatch run of the slicer's input-referred offset.
     - ``slicer_os`` bench (20 fixed-seed mismatch samples at tt, untrimmed), row
       ``dr18_slicer_offset`` (sigma 8 mV or less): 7.52 mV (mean -1.4 mV) (schematic, CI run
       of 0f185fc).
     - met
   * - DR19
     - Only the diagonal corners run before drawing; the summer biases through PMOS (swap
       switches, bleeds, CMFB mirror), and the skewed MOS corners were first planned for the
       last step, after the layout is fixed.
     - medium
     - ``make sweep`` (sf, fs, ss cold, ff hot; the CR capacitor ten times too small) runs
       with the logic-and-model step and is recorded, with ``make crossed``; a row that fails
       there is mended before drawing.
     - ``make sweep`` (``doc/sweep.md``: summer and mult at sf and fs hot and cold, ss cold,
       ff hot; the CR slip) and ``make crossed`` (``doc/crossed.md``: each block's bench at
       the four crossed corners), recorded with their failures (schematic, run by hand
       outside CI). The sweep, on the present cells (``make sweep`` on c71809b): summer and mult
       meet every row at the six sweep corners and the 15 hot corners (DR1's CM at all +15
       within 38.3 mV, each multiplier within 1.74 mA); the summer's slowest corner is ss with
       high passives at 125 C (1.752 GHz at h_ss_high). The lane at the six sweep corners:
       error-free in 128 bits with every lane row met and 0 errors in 56 step bits at each
       (s_fs_hot eye 177.8 mV, margin 82.6 mV; least eye 167.6 mV and margin 78.7 mV at
       s_ff_hot). On the cells of 84a1382 the lane at s_fs_hot had missed the eye (117.5 mV),
       the margin (52.9 mV) and the vref offset (-25.8 mV); the CR slip is caught by
       ``cr_tau_lo``, ``dr23_tap_reach`` and ``dr23_fext_left`` (the record's one failed run, the
       stretch row ``long_trace`` not printed, stands in ``signoff/pending``,
       ``sweep_lane``). The crossings, first run: ``demux_order`` (11 bits wrong) and
       ``ck_skew`` (15.9 ps) at ss / 1.71 V / -40 C and ``rx_in``'s bandwidth unreadable
       there; mended by hand on the present cells (0 bits with buf_8 outputs, 1.30 ps, rx_in
       3.09-3.60 GHz; ``doc/crossed.md``). Still missed at the crossings: the canceller
       (before the rx_in MIM change, by hand with the trim: at its best ft 46.9% left with
       reach 1.19 at x_ss_rclo, 51.7% with reach 2.04 at x_ff_rchi) and ``cr_tau_lo`` (17.6 /
       18.1 ps) (``signoff/pending``, ``crossed_canceller``).
     - partly met: the sweep met on the present cells; the canceller at the crossings open
   * - DR20
     - The planned offset loop swapped only the ladder's outputs, so the error slicer's own
       offset kept its sign in both tests and the loop nulled that offset instead of vref's
       error: an 8 mV (1 sigma) slicer offset becomes 34 mV of vref at tt (divided by the
       pad-to-sum gain of 0.24), failing ``dr2_vref_offset`` for most seeds, and a 3 sigma
       slicer with a mixed lot needs 191 mV of trim against +/-90.
     - high
     - The '0' test reverses the error slicer's signal inputs (``es``), so its offset cancels
       between the two tests; the ladder keeps one polarity.
     - ``slicer`` bench, row ``dr20_es_swap`` (with es = 1 the slicer decides on the
       reversed input, every test input): 1 / 1 / 1 (schematic, CI run of 0f185fc). ``logic``
       cases ``dr20_es_p8`` and ``dr20_es_m8`` (+/-8 mV on every error slicer: vr within one
       code of its nominal) pass (same run). ``lane`` bench ``vref_offset_mv`` on
       trained codes: -9.9 / -19.5 / -11.3 mV (same run). What the two tests leave of the error
       slicer's own offset (its two signal pairs' mismatch): sigma 2.22 mV in 20 samples at
       tt, about 9 mV of vref through the pad-to-sum gain of 0.24 (``slicer_os``, same run;
       ``signoff/pending``, ``dr20_es_residual``).
     - met; residual recorded (pending)
   * - DR21
     - The dLev loop (up at c of 12 or less, down at 15) lets c rest only when its equilibrium
       lies in (13, 14), one code wide, while one ladder step moves c by 1.3-1.9 codes
       (11.5 mV against 6.7-8.7 mV a cursor code at tt): in 20-50% of lanes a corner cycles t
       up and down for all of LEVEL (at ss, c* = 12.6 at t and 14.3 at t + 1).
     - high
     - dLev moves on a 256-update mean of c with a band of two codes (up below 12, down above
       14), wider than one ladder step; the 50 mm stretch channel (about 3.3 codes a step)
       needs a wider band or a finer step.
     - ``logic`` case ``dr21_ladder19`` (the ladder and cursor tables scaled to 1.9 codes a
       step): t settles and every cursor ends at 12-14; passes, with DR7's cases from t = 0
       and t = 31 (model around the Verilated RTL, CI run of 0f185fc). The logic's bundle
       smoke bench (``tests/rtl/bundle_smoke.sv``, ``make test``) case
       ``bundle_dr21_ratio_1p9`` (a ladder step of 1.9 cursor codes) passes in the same run
       (LEVEL ended at word 17,224): it was a listed miss while c took its last 256-word mean
       at FINAL's end and one lane ended on c = 11, and passes since c takes its 4,096-word
       mean there.
     - met
   * - DR22
     - The summing-node wire estimate (30 fF a side to ground) leaves out the bus pair's
       mutual capacitance, which a differential signal sees twice: a met2 pair at minimum
       space over 250 um adds about 42 fF a side (Magic: 50 aF/um at 0.3 um) and met1 below
       about 12 fF, +22-26% on a node of about 211 fF: 1.45 GHz becomes about 1.15-1.19 GHz
       extracted, and DR13's 1.65 GHz about 1.31-1.35.
     - high
     - Floorplan with a short trunk, sump and sumn spaced or shielded on upper metal away from
       met1; Cm in the schematic's wire loads; 1.71 GHz or more at ss_hot on the schematic,
       not bought with RL alone (the cursor gain at code 15 does not fall).
     - ``summer`` bench at ss_hot with the floorplan's loads, the sump-sumn coupling
       included (row ``dr13_summer_bw_sch``, 1.71 GHz or more): 1.93 GHz on the schematic,
       with the cursor gain at +15 at 0.494 (0.46 in the first lane's ``summer`` bench;
       not bought with RL) (schematic, CI run of 0f185fc). The extracted figure
       (``signoff/summer.toml``) against it: not run (no layout yet).
     - partly met; extraction open
   * - DR23
     - The FEXT tap is off the FEXT in time and shape. At the bench's timing +6 recovers only
       2.5 of the 12.7 mV that FEXT costs, and 250 ps later +5 recovers 0.028 UI of width but
       costs 11 mV of height. On the waveforms (tt, 250 ps
       skew; FEXT = switching minus quiet, tap = taps at +5 minus taps at 0; the method
       returns the bench's own 250 ps shift at correlation 0.95): FEXT at the summing node
       4.7 mV rms, 24 mV peak; the +5 taps add 4.6 mV rms, so reach is not the limit (best
       code about 3-4 of 15), but the tap lags the FEXT by about 110 ps and differs in shape:
       at zero lag the best code removes only 15% of the FEXT's rms, and even advanced 110 ps
       it leaves 55%. A cd-swept training would push it further off.
     - high
     - Align the FEXT path with the FEXT at the summing node and match its shape (the CR's
       time constant and the neighbour stage's load set both; a trim if the corners need
       one); full scale twice the nominal FEXT or more at every corner; training at the final
       sampling phase; at most half of the FEXT's rms and of its eye loss left at the worst
       skew.
     - ``model`` bench's h_f against h_x at the trim ``ft`` the logic trains (model on the
       schematic's responses, CI run of 0f185fc), rows ``dr23_tap_reach`` (2 or more)
       and ``dr23_fext_left`` (50% or less): trained ft 0 / 1 / 1, reach 4.58 / 4.58 / 1.50,
       lag 55 / 70 / 20 ps, rms left after the best code 61.0 / 71.8 / 42.3% (tt / ss_hot /
       ff_cold); at the model's best ft of each corner 50.3% (ft 1, reach 3.00) / 56.5% (ft 3,
       2.48) / 42.3% (ft 1, 1.50). At ff_cold both taps train to +15 and the bundle's training
       at the worst skew ends DONE with ``fext_reach`` raised (same run). The ``fext`` bench
       (schematic, signoff run of e92c844; no row reads it now, so the CI run did not run it;
       the same cells) measures the trim's range: at each corner's best setting 51.9% (ft 1,
       reach 2.37) / 53.4% (ft 3, 2.09) / 47.1% (ft 1, 1.36); the lag at tt falls from 57 to
       18 ps over the four settings. Eyes at the worst skew, quiet / uncancelled / cancelled
       (model, CI run of 0f185fc, 127 bits): 200.2 / 185.1 / 194.6, 153.5 / 139.7 / 152.8,
       238.6 / 221.3 / 236.2 mV. ``make xtalk_tt`` at tt on the trimmed path (schematic, 128
       bits each, by hand, cells of 0e3483f, the cells of 0f185fc, on the codes the training of
       e92c844 gave: ft 0, fl +7, fr +15): the trained taps recover 7.6 of the 12.1 mV of
       margin that FEXT costs at the sampling instants (37% left) but none of the 13.9 mV of
       eye height at its best phase (cancelled 187.0 against uncancelled 189.9 mV); before the
       trim (84a1382) 11.0 of 13.0 mV and 4.8 of 15.5 mV. Over the training's spread
       (``doc/training_spread.md``, model, 30 trainings a corner with FINAL as built) the reach
       is met on 26 of 30 at tt (least 1.56, on ft 3) and 10 of 30 at ff_cold, the FEXT left on
       none at tt or ss_hot. Attempts without a trim: seven (``signoff/pending``); the trim
       first in cr_diff's R's (x0.5 moved the lag 54 -> 43 ps for half the reach), then in
       fext_amp's tails, loads and degeneration (built). The logic's search for ft (the '1'
       level's tails at +/-1 and +/-2 ladder codes) does not find the best setting at tt or
       ss_hot: the FEXT left differs by under 1 mV rms at the samples between settings, inside
       one ladder code; three other search rules were tried and not kept (``fext_trim``).
     - partly met; rms left missed at tt and ss_hot and reach at ff_cold at the trained
       setting (open: ``dr23_fext_left``, ``dr23_tap_reach``, ``fext_trim``, ``dr23_eye_loss``)
   * - DR24
     - A self-synchronising PRBS7 checker predicts an all-zero stream without error, so a lane
       stuck at '0' (an unpowered TX clamps the pad low) locks, passes CHECK and ends DONE
       with ``unlocked`` clear; DR8's case only tried a lane stuck at '1'.
     - high
     - Lock needs PRBS7 weight too: 64 ones or more and 32 transitions or more in 127 bits.
     - ``reset`` bench (Icarus), row ``dr24_zeros_lock``: 127 zeros lock no checker (0;
       PRBS7 locks, the bench's control); RTL unit bench ``tests/rtl/tb_prbs7_chk.sv`` (lock
       on PRBS7, none on zeros, on ones, on one flipped bit; ``make test``); ``logic`` case
       ``dr24_dead0`` (lane 12 held at '0': flagged, the other 15 train) passes (CI run
       of 0f185fc, with the reset bench and the unit bench).
     - met
   * - DR25
     - The canceller's path is not latency-matched. On trained codes the FEXT taps leave
       61 / 72 / 42% of the FEXT's rms (tt / ss_hot / ff_cold, model); on transistors at tt the
       trained taps leave the eye at its best phase below the eye with the taps at 0 (188.7
       against 190.3 mV; quiet 203.0), though at the sampling instants they recover 63% of the
       margin's loss. The FEXT path (neighbour's rx_in, cr_diff, two gain stages, multiplier)
       lags the victim's (rx_in, cursor multiplier) by 54 / 88 / 33 ps at ft 0 and about
       40 / 41 / 22 ps at each corner's best ft; advanced by its lag the same path would leave
       14-29% (fext bench). A dozen attempts to make the FEXT path faster bought about ten
       points. On a base set 11 of 30 live taps train to their rail though full scale is 4.6x
       the FEXT's peak.
     - high
     - Give the victim path the whole lag: one delay element between rx_in and the cursor
       multiplier and delay line, of gain 0.9-1.1 at every trim setting, linear over 0.6 V pp
       at a 1.30-1.50 V CM, its delay the whole lag at every corner (trimmed or tracking R x MIM
       as the lag does), within 55 pJ/bit at tt at the worst ft; not a copy of the gain stage
       (R3.1), not the cursor taken down the delay line (R3.2). cr_diff's lead section then
       serves shape alone.
     - ``model`` bench rows ``dr23_fext_left`` and ``dr23_tap_reach`` at every corner; the
       transistor crosstalk series at tt (``make xtalk_tt``: quiet / taps at 0 / trained, the
       eye at its best phase and the margin at the samples), the trained taps recovering at
       least half of both losses; energy at the worst ft. Not built yet: this is the first
       step beyond the specification, after the summer is drawn and the logic routed; the
       figures today are DR23's (``signoff/pending``: ``dr23_fext_left``, ``dr23_tap_reach``,
       ``dr23_eye_loss``).
     - open (built later)
   * - DR26
     - The reach flag misses coupling beyond reach. With the coupling at 3x the taps' reach and
       the bundle's neighbours at a skew no logic case uses, the bundle trains DONE, error-free
       on the model, with ``fext_reach`` down (2 taps pass the probe against a bound of 4); at
       2x it rises at two other skews with exactly 4 taps, the bound. The probe infers the
       residual from sign-sign counts, which PRBS7 pattern bias and runaway taps move too, and
       needs four lanes to agree, so one over-coupled lane pair is never flagged.
     - high
     - A test judged per tap, of what the tap at its rail leaves at the sampling instant,
       measured through the error slicer, so that one lane pair can raise the flag; reach, cases
       and oracle all at the sampling instant, where the taps train (R3.4).
     - ``logic`` cases at 2x and 3x the reach and within reach (0.9x) at four bounding skews,
       all 16 skews in a recorded make target, and one lane pair beyond reach among nominal
       ones: raised wherever the coupling beyond reach costs more than 5% of the quiet margin,
       never within reach. Not built yet (it comes with the routed logic); today's probe and
       its thin margin: ``signoff/pending``, ``reach_probe_margin``.
     - open (built later)
   * - DR27
     - CI took 56 min 25 s on a clean clone on 8 cores and 336 CPU-minutes: even packed
       perfectly that is 42 minutes, so running benches side by side cannot reach 30; the CPU
       itself must fall, before extraction, the flow and the new cases add theirs. The long
       poles: the lane bench 24-30 min a corner with its characterisation's runs one after
       another; the mult bench 16.5 min at ff_cold and 66 CPU-minutes over its 20 mismatch
       samples, a DC sweep falling back to gmin stepping on the slicers' clocked latches;
       clk_dly 13 min a corner; demux 6-8; the logic bench 19 (cases in series), rerun whole by
       the logic fault; then the faults, after every row.
     - medium
     - A budget in CPU-minutes (200 or less for the whole run, no bench's chain over 20 min of
       wall), measured on a clean clone with the machine's load. Built: the multipliers' DC
       gains with the slicers' front ends (their input pairs as the slicer holds them in
       evaluation), not their latches, on the node (``benches/mult.sp``: 58.9 against 359 CPU-s
       at ff_cold, the same gain tables; the 20 samples about 21 CPU-minutes); the lane's
       characterisation three runs at a time and the model bench's two, beside the lane's
       2.6 GB transients (``benches/model.sh``, params.txt the same bit for bit); clk_dly at 3 ps steps and demux with KLU and device bypass, each
       against a reference run (in their decks); the logic bench's cases three at a time, and
       the logic fault on a short bench (``logic_post``, row ``logic_post_tap``); the two
       circuit faults on tt-only copies of their rows (``mult_monotonic_tt``,
       ``training_tt``); the DR29 steps appended to the lane run's end; each bench's wall and
       CPU printed at CI's end (``tools/ci_time``).
     - The CI run of 0b81bc1 (``.ci/run`` on a clean clone, 8 cores, nothing else running; load 9.8
       mean, 17.2 at most; ``build/ci/table.txt``): SIGNOFF OPEN, exit 0, 34.8 minutes of wall
       and 249.3 CPU-minutes (spec 1,852 s, faults 137 s). By bench: mult 80.0 CPU-minutes (its
       DC sweeps fall back to gmin stepping again on the merged cells: 456 of 496 points at
       ff_cold, 652 CPU-s, ~190 a mismatch sample, against 58.9 CPU-s with 74 fall-backs before
       the replica-unit loop and ``mult_bit``'s ordered switches), lane 77.7 (its chain at
       ff_cold 1,851 s), model 22.9, clk_dly 13.1, demux 10.5, the faults 7.6. Each bench's
       time is in the datasheet.
       Then, tried and not kept (``doc/failures.md``): the DR29 steps in a lane transient of their
       own beside the compared bits' and nodesets on the summing node in the mult bench; with
       both, the CI run of d0b41a0 took 42.9 minutes and 311.8 CPU-minutes (load 10.7 mean). The
       last CI run, of 7ef373b (the benches and cells of 1df46d7): 41.6 minutes, 301.6
       CPU-minutes at a load of 9.7 mean, the lane's chain at ff_cold 2,215 s, the same figures
       (1df46d7: 36.3 minutes, 265 CPU-minutes, the same mean load: the CPU figure spreads ~14%
       between runs here). What is left to cut is work: ``mult_bit``'s 27 devices a bit in every
       simulation of the summer, and operating points that fail plain Newton at ff_cold.
       Under signoff's start-up ngspice-45 solves every point of a dc sweep from the junction
       guess with its whole operating-point ladder; the mult bench's nodesets on the summing node,
       taken from each run's own first operating point, with reltol 1e-6 (every gain table the
       same to 1e-12), took the bench to 46.3 CPU-minutes in the CI run of 911c2aa: 32.9 minutes
       and 208.2 CPU-minutes (load 8.7 mean), the lane 74.1 CPU-minutes and its chain at ff_cold
       1,751 s. Tried and not kept: a nodeset on vcas, and ``mult_bit``'s nfet switches in 0.5 um
       fingers (the DC points at ff_cold then converge, but the lane's own operating point there
       did not: the CI run of 02a708a, stopped). The CI run of 80accbe (the same cells, on an
       AMD EPYC 8-core machine, load 7.5 mean): SIGNOFF OPEN, exit 0, 21.1 minutes and 121.2
       CPU-minutes, the lane's chain at ff_cold 1,091 s, every figure the same (5a97750, with the
       model bench's characterisation three runs a corner: 19.7 minutes, 113.2 CPU-minutes, its
       used memory at 20.5 of 23.5 GiB, 16.4 with two); the
       lane's code steps in a second transient beside its compared bits (CI run of e8b53a4) ran
       the machine out of memory (six 2.6 GB lane runs beside the model bench's), and were not
       kept.
     - whole run met on an AMD EPYC 8-core machine, 146 of 200 CPU-minutes and 23.6 of 30 minutes, the lane's chain **missed**, 20.6 of 20 minutes (CI run of 650f665, the kit cells as laid out; 9c36ede: 166, 27.8, 24.2; 3e6d927: 132, 23.0, 19.9); the runs on a slower machine missed all three (208 to 317 CPU-minutes, 32.9 to 42.9 minutes)
   * - DR28
     - Fast NMOS with slow PMOS is the lane's weakest corner and no CI corner visits it. The
       sweep (hand-trained codes, s_fs_hot): eye 117.5 mV against 120, margin 52.9 against 60,
       vref offset -25.8 against +/-25; the pad-to-summing-node gain 0.221 as the cursor
       multiplier and summer compress (small-signal 0.433, full swing 0.343). A hand check
       (R3.5): the units' standing current at 125 C leaves the cascodes about 5 uA, so they cut
       off on the negative peaks; at all codes +15 the node's DC room allows 12.4 uA a unit at
       fs hot.
     - high
     - Cause confirmed by operating point (s_fs_hot, all +15): the bleed carried 0.93 of a
       unit's current (0.82-0.84 at the locked corners), standing 3.8 uA, the stage-0 cascode
       at 0.001 uA on the negative peak (``doc/failures.md``). Mend: bleeds L=0.5 on ~2 kohm
       source resistors, the replica's diode likewise, a replica cascode at vcas (share
       0.73-0.77 at the four corners, standing 11.8 uA at fs hot). The DC budget (RL current,
       sink floor, standing current, peak, 3-sigma mismatch; all 0 and all +15; ss_hot, fs
       hot, ff_cold, tt) is in the datasheet's summer section, its derivation in
       ``cells/summer.spice``. Its rule, standing current twice the
       peak at -3 sigma, is not met and cannot be at all +15 in this scheme (Is/peak <=
       (VDD - vcms - I_floor RL)/(4 G15 Vpk) = 1.25 at tt): the mend is a CMFB that sets the
       standing current by code count, or a lower vcms (``dr28_standing_current``).
     - ``summer`` bench's ``cursor_gain_dc_15`` / ``cursor_gain_fs_15`` (small-signal / full
       swing at +15): s_fs_hot 0.429 / 0.320 before, 0.532 / 0.501 after; tt 0.548 / 0.496
       before, 0.596 / 0.583 after (schematic, cells of 5b7fc00). The lane at s_fs_hot on its
       own trained codes (``signoff sim benches/corners.toml lane --corner s_fs_hot``, cells of
       5b7fc00, 128 bits): 0 errors, eye 177.5 mV, width 0.976 UI, margin 85.0 mV, vref offset
       -14.9 mV, model agreement 3.76%: every lane row met. ``make sweep`` on the cells of 1ffe21b (``doc/sweep.md``): the lane at all six sweep
       corners error-free with every row met (s_fs_hot eye 177.5 mV, margin 85.0 mV); its summer
       runs found ``dr1_sum_cm`` at all +15 missed at the sf corners (up to 161.5 mV), mended in
       3d7d7cc (mult's replica-unit loop: within 38.3 mV at every sweep, hot and locked corner,
       summer bench by ``signoff sim``), where the lane at s_fs_hot (by ``signoff sim``) gave 0
       errors, eye 178.4 mV, margin 81.5 mV, every row met; ``make sweep`` on the present cells
       (c71809b, mult_bit's ordered switches as well): every lane row met at all six sweep corners,
       s_fs_hot eye 177.8 mV, margin 82.6 mV, vref offset -14.7 mV. The locked corners in the CI run of 0b81bc1:
       eye 201.4 / 182.0 / 223.5 mV, margin 98.4 / 83.3 / 103.2 mV, ``summer_bw`` 2.05 / 1.75 /
       2.38 GHz (1.71 at ss_hot before drawing: met).
     - met on the lane rows at fs hot (schematic); the DC budget's rule open (``dr28_standing_current``)
   * - DR29
     - A code step disturbs the summing node while data flows, and the model assumes steps are
       clean: the cursor's 7 -> 8 step dipped the node's CM 141 mV for about 3 ns, all four
       taps 0 -> +15 at once 838 mV for more than 30 ns; the reach probe takes a FEXT tap from
       its rail to 0 and back (about 70 mV of CM a tap). Training moves codes while the checkers
       and the LMS read the data.
     - high
     - Make-before-break in ``mult_bit``: two equal RC delays d (res_high_po l=80 into a 4x4 um
       MIM, about 3 ns at tt, 4 at ss_hot, 2 at ff_cold) order each stage's switches, the
       bleeds on at once and the cascodes at d on turn-on, the cascodes off at 2d and the
       bleeds after them on turn-off, so on a carry the stage turning on conducts before those
       turning off stop and the cursor's signal never drops out (27 devices a bit, 7 before).
       The lane run appends the steps after its 128 compared bits, the PRBS running on: the
       cursor one code from its trained value; a preparation (the cursor to 7, fl to +15);
       7 -> 8 with fl at +15; fl +15 -> 0 with the cursor at 8; each through a register's
       output (50 ps edges through 2 kohm), each window compared at the compared bits' lag
       (``prbs_compare --step``), the summing node's CM through each (``cm_step``: 2 ns mean,
       peak, return within 10 mV) and the margin at the samples there (``margin``).
     - ``lane`` bench, rows ``dr29_step_errors`` (0) and ``dr29_step_bits`` (48 or more):
       0 errors in 56 bits at tt, ss_hot and ff_cold (CI run of 0b81bc1); the least margin in a step
       window 61.1 / 31.1 / 44.8 mV (7 -> 8); before the mend one error at ss_hot on 7 -> 8
       (margin -6.4 mV, lane bench of 866f9de). The CM excursion, largest of each step (by hand,
       ``cm_step`` with a 1 V band on that run's waveforms; the bench prints it from 1df46d7 on):
       7 -> 8 90.2 / 104.4 / 141.6 mV, fl +15 -> 0 116.6 / 125.6 / 103.0 mV; its return within
       10 mV takes longer than the windows (``dr29_cm_settle``).
     - met (0 errors); the CM's settling open (``dr29_cm_settle``) and its CPU (``dr29_steps_cpu``)
   * - DR30
     - The summing node's own DC offset under mismatch is in no budget, row or model (R3.3):
       20 samples of the summer alone at tt gave sigma 14.6 mV at LEVEL's codes and 19.0 mV at
       tt's trained codes (worst 43.6 mV); the offset loop nulls it through vref at a
       pad-to-sum gain near 0.29, so vr's +/-90 mV pins in several lanes of a hundred; the
       FEXT taps switching on after LEVEL add what no loop removes.
     - high
     - The ``mult`` bench prints the node's offset at LEVEL's and at tt's trained codes with
       every input at one CM (``sum_offset_level_mv``, ``sum_offset_trained_mv``, signed, with a
       known-answer check); row ``dr30_sum_offset``: mean +/- 3 sigma within +/-7.5 mV at the
       trained codes over 20 samples at tt, the node's share of vr (+74.7 mV of upward reach at
       ss_hot less the mixed lot's +48.2, through a gain of about 0.29; DR20's residual stays
       its own item). Sized for it: RL and the sink resistors in a larger area (RL's heads, not
       the bleeds, were the largest part), the bleeds degenerated; the units' input devices
       are what is left, and their gate area sets the multipliers' input pole. The model draws
       each lane's offset per lane from a fixed seed (``sum_sigma_mv``) at the row's budget,
       2.5 mV; the victim's at 0 (the transistor lane has no mismatch). The offset loop run
       again after the FEXT taps settle comes with the logic's next step (DR26's).
     - ``mult`` bench, row ``dr30_sum_offset`` (CI run of 0b81bc1, 20 samples at tt, schematic):
       mean -3 sigma / +3 sigma -28.48 / +32.74 mV (mean +2.13, sigma 10.20 mV) against
       +/-7.5; before the mend (7f9f8b2) sigma 14.47 mV. Attempts recorded in
       ``signoff/pending`` (four: RL in 27x the area, kept; larger bleeds, wider resistors and
       twice the sink's degeneration, not kept). The model at the present sigma (by hand,
       logic cases at 9.6 mV, seeds 1-12 at tt): 11 of 12 dies train DONE, three with a vr at a
       rail (``dr30_training_today``); the logic case ``dr30_sum_os`` (+/-7.5 mV on six lanes)
       passes.
     - missed (``dr30_sum_offset``); the model's draw and its case met
   * - R3.1
     - A replica of the FEXT path's gain stage in the victim path copies only its ~20 ps of the
       ~54 ps lag (about 45% of the FEXT left, not 14-29%), carries a gain of 2.9-3.5 that takes
       rx_in's 0.46 V pp past its linear range and cuts the taps' reach by the same factor, and
       at ft 3 costs about 58 pJ/bit.
     - high
     - A unity-gain delay equal to the whole lag (DR25).
     - Carried by DR25.
     - open (built later, DR25)
   * - R3.2
     - Taking the cursor one delay cell down makes its latency follow ld (46-83 ps at tt over
       ld), loads that cell with the multiplier (a pole near 1 GHz), shortens the post tap's
       span below a UI at ff_cold, and a ninth cell takes the line past its 4 mA.
     - medium
     - Option dropped (DR25).
     - Carried by DR25 (the plan names the option as not taken).
     - met (option dropped)
   * - R3.3
     - The summing node's DC offset from bleed mismatch (about 9.6 mV 1-sigma by hand) is in no
       budget and pins vr in about 2.4% of lanes; simulated (20 mismatch samples at tt) it is
       worse: sigma 14.6 mV at LEVEL's codes and 19.0 mV at the trained codes.
     - high
     - Carried by DR30.
     - Carried by DR30.
     - as DR30
   * - R3.4
     - DR26's rule, cases and oracle measure three things while the taps lag (reach at the
       FEXT's peak, rule at the samples, oracle at the eye's best phase): "within reach" cases
       would raise the flag.
     - high
     - All three at the sampling instant (DR26).
     - Carried by DR26.
     - open (built later, DR26)
   * - R3.5
     - At all codes +15 the summing node has little DC room for the fs-hot mend (12.4 uA a unit
       at fs hot against a 7.6 uA peak), and the reach probe's rail-to-0 step moves the CM
       about 70 mV a tap.
     - high
     - The summing node's DC budget (DR28); the probe's step in the code-step run (DR29).
     - Carried by DR28 and DR29.
     - as DR28 and DR29
   * - K1
     - Kit cells simulated without layout parasitics; as laid out the demux lost words at tt, ss_hot.
     - high
     - Cells from their extractions; demux word register on clock gates, latch retime; clk_buf rings.
     - ``demux_path``, ``demux``, ``clk_buf``, ``lane`` (CI run of 9c36ede)
     - met
   * - K2
     - At the final phase the reach probe missed twice-reach coupling on characterised tt responses.
     - high
     - Probe at both ends of the open run, one tap group at a time.
     - ``reach_real``, ``within_real`` (logic bench, 4973f22)
     - partly met: 7 skews listed

Proposals not adopted
---------------------

From the design review of the architecture, with the reasons:

- The data vref taken from the clock pad's mean: the specification names a resistor-divider
  Vref; the clock receiver takes that idea instead (DR3).
- A sixth clock-delay bit: the specification names five; the range grows instead (DR4).
- Scaling the post and FEXT multipliers' units: left to the design of the blocks once DR1
  removed the headroom limit (the FEXT taps may use larger units for their reach, DR23).

Changes from the architecture
-----------------------------

Made while building the lane, each with its reason; none eases a limit of the specification.

- **The reach flag** (sect. 4: "a FEXT tap at +/-15 over the last 1,024 updates, >= 75%
  outward"). On the model that rule saw 51-72% outward with the coupling twice beyond reach,
  because the error slicer's sign carries every other error too. Now (``rtl/reach_probe.sv``,
  ``rtl/reach_sched.sv``): at the end of FINAL, every loop frozen, cd walks to both ends of the
  run of open codes that FINAL's sweep kept; there each tap off 0, one group (lane parity x side)
  at a time, counts 256 updates at its rail and 256 at 0, and passes at >= 11/16 towards the rail
  and one pattern (1/16) more at 0; ``fext_reach`` needs 4 passing taps in the bundle. Its cases,
  the skews it misses and its false flag on the characterised ff_cold responses are in the
  datasheet (``signoff/pending``, ``reach_probe_margin``).
- **The FEXT trim** (sect. 3 ``cr_diff``, DR23): a 2-bit code ``ft`` for the bundle in
  ``fext_amp`` (switched tail legs with PMOS load legs, and a degeneration step), read back and
  overridable in the registers (CD_MAN [9:8], STATUS [10:9]); the logic searches it in the FEXT
  step (``rtl/dsearch.sv``), which lengthens training to 202,707-226,581 words of 262,144 (the
  ``model`` bench's trainings at skew 0 and at the worst skew, CI run of 0f185fc).
- **FINAL's end** (sect. 4: FINAL adapts c and p after a second sweep of 8,192 words): the
  sweep's re-centre keeps cd in the run of open codes that holds the first sweep's cd unless
  another run is wider by two codes or more, and c and p take their means over a 4,096-word
  window at FINAL's end, with no loop step landing after it (``rtl/seq.sv``,
  ``rtl/cd_window.sv``, ``rtl/sslms.sv``). The training's end was a draw: the re-centre chose
  between two equal eyes a UI apart and p froze on its dither, and the model's margin read 59.42
  mV at ss_hot on one slicer seed against the lane's 60. Over 30 trainings a corner
  (``doc/training_spread.md``, model) the least margin rose to 87.1 / 70.0 / 102.0 mV, while the
  least cancelled eye at tt fell 180.9 -> 176.6 mV and the least ``xtalk_eye_pct`` at ff_cold
  94.36 -> 93.83% (``signoff/pending``, ``training_sensitivity``).
