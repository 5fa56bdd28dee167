Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked cases by hand from the kit's model files and simulated nothing.
The table keeps each finding, the change it caused and the bench row or run
that covers it. Rows marked "tt now" are shown at the typical corner by the
first transistor cut; the other corners are signed off by the same rows once the
corners are closed, and the pending list says which are not met yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Comparators that sensed INP minus OUT released the boost as soon as the
       class-AB pair could carry (INP - COL)/Rc, with the column still 0.2 to
       1 V short. Settling then took up to 6.9 Rc CL, 2.8 to 3.5 us in fast
       mode and 7.3 to 7.8 us in economy mode.
     - serious
     - Each comparator compares a replica of one class-AB device (gate on GAP
       or GAN) with a threshold current of four times the replica's idle
       current. The class-AB current is (INP - COL)/Rc, so the boost holds until
       the column is within about 7 mV.
     - settle_fast_rise, settle_fast_fall, settle_eco_rise, settle_eco_fall
       (tt now); the settle benches print OUT minus COL at release
       (release_rise, release_fall).
   * - R2
     - The boost gate drive could not swing a 0.3 pF gate in 0.1 us, so turn-on
       was slow and the release overshot by 0.1 V at 1 nF and up to 1 V at
       100 pF.
     - serious
     - The comparator excess drives each boost gate through a current mirror
       chain (gain 1, then 12 or 15) with no static current. A slope lead from COL
       takes boost gain away at 100 pF. The function bench has fast and
       economy DUTs into 100 pF.
     - function_tt, function (100 pF DUTs); settle benches print the overshoot.
       The 100 pF overshoot is listed in the design notes.
   * - R3
     - Comparators built from the stacked mirror's two stacks turned a boost
       device on at rest when only one input pair conducted.
     - serious
     - The comparators use only the class-AB replicas. The rest margin is the
       threshold-to-replica ratio of about 4, and current switches keep the
       class-AB idle current steady across the input range.
     - iq_fast, iq_eco at five input levels (tt now); offset_*_low and
       offset_*_high.
   * - R4
     - Mirrors small enough for 150 MHz poles added 13 to 14 mV of offset, and
       mirrors sized for offset left 35 to 43 degrees of phase margin.
     - serious
     - Offset and stability were budgeted together. The bottom mirror stays at
       1/4 um, and the devices whose gates sit on fixed biases (top sources,
       tail switches) were made large, since their area adds no pole.
     - stability at three input levels, 100 pF to 1 nF, both modes (tt now),
       its phase margin found from the loop gain by the loop bench's post
       script; offset_* with 30 mismatch samples.
   * - R5
     - The slowest settling corner, ss at 85 C with rsil at wcs, was not a
       sign-off corner.
     - serious
     - Corner ss_hot (ss, 3.0 V, 85 C, wcs) is a locked corner.
     - Every row at ss_hot; settle_fast and settle_eco_fall at ss_hot (and
       settle_fast_fall at ss_cold) are not met yet and are listed as pending.
   * - R6
     - The offset rows named no mode, but economy mode sets them.
     - minor
     - The offset bench has one DUT a mode and prints six figures.
     - offset_fast_*, offset_eco_*.
   * - R7
     - A loop bench at one input level could not see the single-pair regions.
     - minor
     - The loop bench holds three DUTs at 0.2 V, VDD/2 and VDD-0.2 V.
     - stability.
   * - R8
     - The last function step (3 mV) was smaller than the row's 5 mV limit.
     - minor
     - The last step is 10 mV.
     - function_tt, function.
   * - R9
     - A reference current that arrives after the supply was never benched.
     - minor
     - The startup bench has a fast DUT whose IREF starts 20 us late. With IREF
       absent both boost devices still conduct partly (125 uA at tt), so the
       hold-off is open and listed as pending (boost_hold_off).
     - startup.
   * - R10
     - pb_out had no MODE port for the transmission gate of the Rc segment.
     - minor
     - pb_bias and pb_out carry MODE and MODEB. A MODE change while idle is one
       of the crossings run outside CI.
     - Crossings run, not done yet (pending: crossings).
   * - R11
     - Fast-mode Rc was 400 ohm in the tail budget but had to be at least
       420 ohm for stability.
     - minor
     - Fast-mode Rc is about 600 ohm including the transmission gate, in both
       the stability and the settling figures.
     - settle_fast_*, stability.
   * - R12
     - A 4 sigma comparator margin lost a few percent of 500-column chips.
     - serious
     - Removed with R3's fix. The offset bench prints each sample's boost gate
       margins (VDD - GBP, GBN) for the record.
     - offset, 30 samples at tt (gbp_margin_*, gbn_margin_*).

Second review
-------------

A second reading of the plan found three more cases. Each was run on the first
transistor cut.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The boost cannot release inside its dead band, so it hunts, worst at
       100 pF. The case held: the first cut overshot to the rail at 100 pF and
       fired both boosts alternately, and a higher comparator gain oscillated.
     - serious
     - A slope lead on each comparator (1 pF MIM from COL, 1:12 mirror, held
       off by four unit sinks below about 4 V/us) and a driver gain of 1 x 12
       (1 x 15 on the pull-down side). The column settles at 100 pF at every
       corner, but it still overshoots by about 0.2 V first.
     - function_tt and function, whose 100 pF DUTs must end each window within
       5 mV at every corner.
   * - S2
     - Economy mode into 100 pF was run in no transient bench.
     - serious
     - The function bench has a fourth DUT, economy mode into 100 pF, with the
       same steps and 12 us windows.
     - function_tt, function.
   * - S3
     - The stability budget needed a gm2 that 3 uA cannot give. The case held:
       gm2 is about 100 uS at 3.7 uA.
     - serious
     - Rc was raised to about 600 ohm (fast) instead of the idle current, and
       the pairs were widened for gm/I. Stability is met at every corner (worst
       45.3 degrees at ff_hot, 100 pF, fast mode, by
       ``signoff sim signoff/punbuf.toml loop`` at each corner on commit
       6173d4b; the margin is thin).
     - stability; settle_fast_* for the cost in tail time.
