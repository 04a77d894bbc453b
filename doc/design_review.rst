Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, each checked here by the shortest run or
calculation that shows it. Figures are from the transistor schematics (ngspice on the kit's
models) unless a case says otherwise. The first review's findings (DR1 to DR11) are in
``doc/review.md``.

1. FEXT taps trained at the eye centre
--------------------------------------

*Held (by analysis; the logic is not built).* FEXT on microstrip is the aggressor's derivative,
so it lands on the crossings; at the eye centre it is a few mV against the residual ISI and the
cursor's steps, and sign-sign updates of ``fl`` and ``fr`` taken there carry almost no
information. The taps would wander or rest near 0, the eye rows would still pass (the lane at tt
is error-free with both FEXT taps at 0: 136 bits, eye 175 mV and 0.94 UI), and ``fext_reach``
could not see coupling beyond reach. Rule for the logic, recorded with its pending item: train
``fl`` and ``fr`` on samples where the victim bit does not change, against the aggressor's
transition there, with ``cd`` moved towards a pass-window edge and ``c``, ``p``, ``t`` frozen; the
logic bench checks the trained FEXT codes.

2. A fixed vref against TX and RX dies of different resistor corners
--------------------------------------------------------------------

*Held; still open.* The driver and the termination sit on different chiplets, so their poly
need not track. With the measured ends of the spread (driver Rout 60.1 ohm at ss_hot or
41.3 ohm at ff_cold, termination 41.9 or 59.5 ohm, line 22 ohm), the loaded '0' is
VDD * (Rd + Rdc) / (Rd + Rdc + Rt): 1.191 V or 0.928 V at 1.8 V, and the mid-level 1.496 V or
1.364 V, against the divider's 0.7917 * VDD = 1.425 V: -71 mV or +61 mV, against the 25 mV
budget. Every bench corner gives both dies one corner, so no row sees it. Fixing it needs a
trained vref tap (a code input to ``vref_gen`` and a sequencer step that centres it on the
error-free range), which waits for the logic; it stands in ``signoff/pending`` as
``vref_mixed_lots``.

3. The clock search rejecting a good, wide eye
----------------------------------------------

*Held (by analysis; the logic is not built).* The clock delay's range at ff_cold is 800.8 ps
(``clk_dly`` bench), so a run of passing codes closed by failures at both ends is certain only
while the pass width stays under about 300 ps; a wide eye leaves both runs open at the range's
ends. Rule for the logic, recorded with its pending item: treat both ends of the ``cd`` range as
failures and centre the widest run that has at least one real failing code.

4. The summing node's common mode with PMOS bleeds alone
--------------------------------------------------------

*Held for the plan; fixed.* A load to VDD that must drop 0.45 V to vcms cannot be held by
sources that only add current. The summer carries a fixed drop on RL, a degenerated NMOS sink
on each side under a slow CMFB that works both ways, and each multiplier unit's own PMOS bleed,
so the summing node's CM stays at vcms for every code set: the ``summer`` bench prints it at all
+15, all 0 and cursor +14 alone, and the row ``dr1_sum_cm`` holds the largest distance (10.7 mV
at tt, 16.9 mV at ss_hot, 7.4 mV at ff_cold, against 50 mV). The ``mult`` bench measures each
multiplier with the other taps at 0 and at +15.
