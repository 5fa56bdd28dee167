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
     - settle_fast_rise, settle_fast_fall, settle_eco_rise, settle_eco_fall at
       every corner; the settle benches print the column's distance from its
       final value when the boost supply current falls back (release_rise,
       release_fall).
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
       absent a hold-off node forces both boosts and the class-AB pair off
       (F5 below).
     - startup.
   * - R10
     - pb_out had no MODE port for the transmission gate of the Rc segment.
     - minor
     - pb_bias and pb_out carry MODE and MODEB. A MODE change while idle is one
       of the crossings run outside CI.
     - mode_change bench at every corner (mode_change_settle,
       mode_change_glitch), and the crossings page doc/crossings.rst.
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

Corner and layout closure
-------------------------

The first transistor cut was measured at every corner before the layout. Each
finding below names the run that shows where it stands now. "Extracted" means
``signoff sim signoff/punbuf.toml BENCH --corner C`` on the drawn buffer, or
the whole ``signoff run signoff/punbuf.toml``, on commit 36ca599 unless a row
names another.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The boost gave only 1.5 to 2.2 mA at ss_hot with the column 0.2 V from
       its rail, because its gate swung only as far as a mirror diode's own
       gate voltage (about 1.05 V). Fast full swings took 3.15 and 3.51 us.
     - serious
     - Boost pair twice as wide, small gate diodes (1:40 and 1:15) driven 1:4,
       so the gate swings about 1.4 V at ss_hot and the boost gives 3.7 to
       4.0 mA there 0.25 V from the rail (schematic probe).
     - settle_fast_rise, settle_fast_fall at every corner, extracted: worst
       2.08 us (rise, ss_hot). The crossings at 85 C and 3.0 V with ff, sf,
       fs and ss with bcs passives met settle_fast on the extracted buffer
       (worst 2.01 us, sf_hot_low fall).
   * - F2
     - The boost let go 10 to 30 mV short of the final value, and an Rc CL
       tail of 0.8 us (fast) or 1.9 us (economy) followed at ss_hot.
     - serious
     - Finger-matched replicas, clamped class-AB gates and a stronger driver.
       The boost no longer lets go early, but the 5 mV target is not met: it
       now lets go late on rising steps, so the column is 19 to 66 mV past its
       target (fast) and 8 to 77 mV (economy) when the boost supply current
       falls back (extracted). Falling steps release within 5.7 mV except at
       ss_hot (36 mV past in fast mode, 16 mV in economy mode).
     - release_rise and release_fall printed by the settle benches at every
       corner; open, described in the design notes.
   * - F3
     - A step from VDD-0.2 V to VDD/2 settled more slowly than the full swing
       (2.43 us fast, 4.76 us economy at ff_hot).
     - serious
     - The higher driver gain shortens the proportional range.
     - settle_steps_fast and settle_steps_eco at every corner, with 1 nF and
       100 pF: extracted worst 1.94 and 4.31 us (ss_hot).
   * - F4
     - 45.3 degrees of phase margin at ff_hot (100 pF, fast mode) left nothing
       for the wiring.
     - serious
     - Fast-mode Rc 84 then 92 um, and the layout's high-impedance nets cut to
       a third. 51.4 degrees on the schematic with the 84 um segment; 48.3
       degrees extracted with 92 um (ss_cold, 100 pF, fast mode; 48.6 degrees
       at ff_hot), short of the 50-degree target.
     - stability at every corner; the crossings read 45.2 to 52.8 degrees on
       the extracted buffer (make crossings on commit 7ab6e8d).
   * - F5
     - With IREF absent both boost devices conducted (shoot-through).
     - serious
     - A HOLD node pulled up by long PMOS and down by 3 Iu forces both
       comparators and the class-AB gates off without bias.
     - boost_hold_off at every corner (hold_off bench, IREF at 0 A): at most
       5.1 uA extracted (ss_cold). A weak reference of 10 to 100 nA is not
       covered by a row (design notes).
   * - F6
     - The settle benches read the release at the 10 mV crossing, which
       measures nothing.
     - minor
     - The release is the last fall of the pushing supply's current through
       50 uA above idle, read from the supply sources alone, and the overshoot
       is printed for each step.
     - settle_fast and settle_eco prints at every corner.
   * - F7
     - The economy offset was -10.74 mV against 12, and a sample's offset
       moved by up to 7.7 mV across the input range.
     - serious
     - A sensitivity run traced the economy offset at 0.2 V to the bottom
       mirror (1.78 mV a device of a 3.07 mV sigma). A larger mirror moves the
       pole on its gate node near the unity-gain frequency. Three attempts
       (doc/attempts/) found no change that holds the phase margin, so
       offset_eco_low (-12.09 mV extracted) and linearity_mismatch (2.62 mV)
       stand in the pending list.
     - offset_* with 30 samples; linearity_mismatch with 30 samples.
   * - F8
     - About 0.2 V of overshoot at 100 pF at ff_hot.
     - minor
     - Not brought under 50 mV. The refractory hold stops the hunting, so the
       column settles in 0.50 to 0.79 us, but the overshoot is 78 to 176 mV
       (extracted); the design notes give the cause and the figures per corner.
     - function and settle_steps 100 pF DUTs at every corner.

Review of the comparator and boost changes
------------------------------------------

The clamps, the stronger gate drivers, the refractory hold, the hold-off and
the longer fast Rc change the technique of the comparator path, so they were
reviewed again by a reviewer who had no part in them and read only the
specification and the design notes. The reviewer worked cases by hand and ran
nothing. Seven findings came back.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - Phase margin with rsil at its low limit and ff devices: about 0.31
       degree is lost per percent of Rc, so 11 % low rsil would leave about
       44 degrees.
     - serious
     - Already a sign-off case: ff_hot runs with bcs passives (48.6 degrees
       extracted). The crossings on the extracted buffer read 47.5 degrees at
       ff_cold_bcs, 46.2 at ff_cold_wcs and 45.2 at ss_hot_bcs, the thinnest,
       where bcs passives meet slow devices.
     - stability at ff_hot; the crossings page (make crossings on commit
       7ab6e8d).
   * - V2
     - The class-AB control NMOS and its floating-source copy may leave
       saturation at ss, 3.0 V, -20 C, which would raise the class-AB NMOS
       idle current and could explain the lost operating points at ss_cold.
     - serious
     - Checked on the schematic at ss, 3.0 V, -20 C at 0.15 V, 1.5 V and
       2.85 V. In fast mode the control NMOS XMA2 and its copy XMF2 sit 0.09 to
       0.11 V below vdsat, in economy mode 0.14 V above. The copy sits at the
       same point as the control device, so the idle current of the output pair
       does not rise: it is 2.14 to 2.35 uA (fast) and 1.16 to 1.32 uA
       (economy), below the 3.1 uA at tt. No change was made.
     - Every row at ss_cold; the probe deck's figures are in this row.
   * - V3
     - Quiescent current under mismatch: the economy nominal leaves 0.3 uA to
       the limit against a sample spread of +0.87 uA; the hold-off pull-up
       costs 0.39 uA.
     - serious
     - Fixed. The class-AB bias copies and the NMOS replica were made longer
       and larger, the cascode bias stacks halved and the pull-up narrowed
       (0.23 uA). The 30 samples read at most 14.41 and 6.63 uA extracted.
     - iq_mismatch_fast, iq_mismatch_eco (design notes, "Idle current under
       mismatch").
   * - V4
     - A weak or slowly ramping reference: HOLD releases at 0.07 to 0.23 uA of
       Iu, so in economy mode at ff, 3.6 V, -20 C the buffer stays held off up
       to about 59 % of nominal IREF, with HOLD passing slowly through
       mid-rail.
     - minor
     - With the narrower pull-up, a DC sweep of IREF on the schematic at VDD/2
       finds HOLD falling through mid-rail at 0.10 uA (fast) and 0.26 uA
       (economy) at ff, 3.6 V, -20 C, and at 41 to 152 nA at ss and ff at
       85 C and ss at -20 C. The buffer therefore works from about a quarter of
       nominal IREF. No row covers IREF tolerance.
     - A recorded run; no row.
   * - V5
     - A DAC step that arrives during a refractory hold (0.27 to 0.43 us) finds
       the needed boost held, and can take up to about 2.8 us at ss_hot.
     - minor
     - No fix: a line time of 2.5 us or more always ends the hold before the
       next step. The minimum line time belongs in the datasheet.
     - settle_steps holds steps 8 us apart only; a two-step bench is open.
   * - V6
     - The loop bench's rshunt changes which operating point is found at
       ss_cold, and the notes do not say which state that is.
     - minor
     - With the shunt the ss_cold operating point of the extracted buffer has
       the column at 1.49999 V for a 1.5 V input and 13.0 uA drawn, the
       normal state that the schematic reaches without the shunt (1.49998 V,
       13.0 uA). Margins with and without the shunt were compared at tt,
       100 pF, fast mode only.
     - stability; a comparison at every corner is open.
   * - V7
     - loop_pm.py takes the margin at the last downward 0 dB crossing only, so
       a loop gain that crosses more than once could hide a lower margin.
     - minor
     - loop_pm.py now takes the smallest margin over every downward 0 dB
       crossing, with a test that puts the worse crossing first and last. The
       stability figures at the four corners did not change.
     - stability; tests/test_loop_pm.py.

Sign-off run of commit 984e162
------------------------------

The whole sign-off run of commit 984e162, settle_fast at ss_hot and ff_hot with
the column waveform read, and CI on a fresh clone gave five findings. Each row
names the run that shows where it stands on the extracted buffer of commit
28d32cb (``signoff run signoff/punbuf.toml -j 6``) unless it names another.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - A full swing into 1 nF overshot by 36 to 77 mV, and after the refractory
       hold the opposite boost fired a correction burst, so the 3 mV settling
       time was set by where a second burst ended.
     - serious
     - A 1:14.5 copy of each boost device drives OUT, so OUT leads the column
       and the boost tapers into the target (design notes, "Correction burst
       after a full swing into 1 nF"). The overshoot is at most 0.003 mV at
       every corner in both modes and no opposite burst fires. Bursts of the
       same sign remain after the taper (1 to 4 a step), and the four burst
       rows stand in the pending list.
     - overshoot_fast, overshoot_eco, bursts_fast, bursts_eco,
       bursts_steps_fast, bursts_steps_eco at every corner.
   * - G2
     - offset_eco_low read -12.09 mV on the 30 samples, 1 % over the limit.
     - serious
     - The bottom mirror is degenerated by about 45 kohm in economy mode (design
       notes, "Mirror degeneration in economy mode"). offset_eco_low reads
       10.21 mV on the 30 samples of commit 6e996c7 and 8.02 mV on 300 samples
       of the same circuit, against the 9 mV target. linearity_mismatch reads
       3.27 mV in one sample and stands in the pending list.
     - offset_eco_low; ``signoff sim signoff/punbuf.toml offset --samples 300
       -j 6`` on commit 2857061; linearity_mismatch.
   * - G3
     - boost_hold_off read 5.07 uA at ss_cold on the extracted buffer.
     - serious
     - The class-AB control devices conducted between the forced GAP and GAN
       with their gates floating (design notes, "Hold-off current through the
       class-AB control"). boost_hold_off reads at most 0.030 uA at every
       corner (commit 6e996c7).
     - boost_hold_off at every corner, on both netlists.
   * - G4
     - Seven transient benches and dc_lin started from an operating point that
       ngspice's transient fallback had found.
     - serious
     - Only ss_cold on the extracted buffer fell back. The benches carry
       ``.option rshunt=1e13``, and the run of commit 28d32cb printed no
       fallback note. Since the hold-off switches the hold_off bench, which has
       no reference, falls back at tt and ss_cold; its deck says which state
       that leaves and prints HOLD and the supply's drift over its first level
       (design notes, "Operating points found by the transient fallback").
     - The sign-off run's notes at every corner.
   * - G5
     - CI took 38 to 41 minutes, and the model bench about ten minutes a
       corner.
     - serious
     - The model bench runs one deck a column, two at a time, and stops each
       deck after its last window (98 s at tt alone). The README gives the CI
       time of the run it quotes.
     - The CI time in the README.

Review of the pair plan
-----------------------

A reviewer who had no part in the plan read the specification, the plan, the
tool notes and the project at commit 984e162 and worked cases by hand. Three
of its findings bear on the single buffer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - An overshoot of 9 mV leaves the class-AB pair about 14 uA past the
       opposite comparator's trip, so a 10 mV overshoot target cannot give one
       burst a step.
     - serious
     - The overshoot target and the rows overshoot_fast and overshoot_eco are
       5 mV. Both read at most 0.003 mV.
     - overshoot_fast, overshoot_eco, bursts_* at every corner.
   * - P2
     - Without the refractory hold a full swing into 100 pF overshoots by 78
       to 176 mV, and the boosts hunt. Bursts counted at 1 nF alone would not
       see it.
     - serious
     - The hold stays and is longer (about 0.55 us in fast mode, 1.4 us in
       economy mode). The burst rows of the settle_steps benches count the
       100 pF DUTs, where no opposite burst fires.
     - bursts_steps_fast, bursts_steps_eco.
   * - P3
     - The 30-sample reading of mean and 3 sigma spreads by about 1.5 mV, and
       every added device re-deals the draws.
     - serious
     - The design target is at most 9 mV on 300 samples, run on the final
       design: 8.02 mV (commit 2857061). An earlier run on commit 28d32cb read
       7.91 mV before the hold-off switches re-dealt the draws.
     - offset_eco_low at 30 samples; the 300-sample run named in G2.

Review of the boost fraction and the longer hold
------------------------------------------------

The boost fraction on OUT and the longer refractory hold change the technique,
so a reviewer who had no part in them read the specification and the design
notes and worked cases by hand. It ran nothing. Ten findings came back.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - MODE switched during a hold can leave the needed boost held for up to
       1.4 us.
     - serious
     - No change. mode_change_settle reads at most 84.6 % of its limit
       (ss_hot) on the extracted buffer.
     - mode_change_settle at every corner.
   * - W2
     - No economy-mode figure had been taken since the change.
     - serious
     - Run: settle_eco reads at most 4.16 us (rise, ss_hot) against the
       4.8 us target and the 6 us limit, overshoot_eco 0.003 mV.
     - settle_eco_rise, settle_eco_fall, overshoot_eco at every corner.
   * - W3
     - The ss_hot rise sits near its limit, and rsil spread was not run.
     - serious
     - settle_fast reads 2.13 us at ss_hot (rise), 85 % of the 2.5 us limit
       and over the 2.0 us target. The crossings with rsil spread were not
       run on this design; the crossings page is of commit 7ab6e8d.
     - settle_fast_rise at ss_hot; ``make crossings``, not run.
   * - W4
     - The fraction's loop has a gain of about 1.4 by design, so the boost
       relaxes after the taper.
     - serious
     - Three attempts recorded in doc/attempts/bursts_fast-1.rst to -3.rst.
       The four burst rows stand in the pending list.
     - bursts_* at every corner.
   * - W5
     - A second DAC step inside the longer hold finds its boost held.
     - minor
     - No fix. A line time of 2.5 us or more ends the fast-mode hold before
       the next step.
     - No bench; settle_steps holds steps 8 us apart.
   * - W6
     - The hold change had no extracted figure.
     - minor
     - The capacitors and XMQP are drawn, and every row above is extracted.
     - The sign-off run.
   * - W7
     - The added devices re-deal the mismatch draws.
     - minor
     - Run: the offset rows read 4.1 to 8.3 mV, iq_mismatch_fast 14.97 uA and
       iq_mismatch_eco 6.46 uA, linearity_mismatch 3.24 mV (pending).
     - offset_*, iq_mismatch_*, linearity_mismatch.
   * - W8
     - The larger hold capacitors may slow start-up.
     - minor
     - Run: startup reads at most 3.54 us (ss_cold) against 20 us.
     - startup at every corner.
   * - W9
     - The model still described the old circuit.
     - minor
     - The model bench characterises the circuit as drawn; see
       model_agreement in the pending list.
     - model_agreement, params_drift.
   * - W10
     - Loads between 100 pF and 1 nF were not run in a transient bench.
     - minor
     - No bench. The loop bench runs 330 pF for stability.
     - stability at 330 pF; no settling or burst bench.

Review of the economy degeneration and the hold-off forcing
-----------------------------------------------------------

The bottom mirror's degeneration in economy mode (a MODE port on pb_input) and
the forced hold-off state change the architecture, so a reviewer who had no
part in them read the specification and the design notes and worked cases by
hand, with the kit's resistor model files for rhigh. It ran nothing. Ten
findings came back. The figures are from the sign-off run named at the head of
"Sign-off run of commit 984e162" unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - X1
     - The economy margin at ss_cold with 45 kohm was not reported and could sit
       within a degree of the limit.
     - serious
     - Run: stability reads 47.2 degrees at ss_cold (economy, 100 pF) on the
       extracted buffer and 54.1 degrees on the schematic. The crossings with
       rhigh spread against the device corners were not run.
     - stability at every corner; ``make crossings``, not run.
   * - X2
     - The mirror may have little drain-source room in economy mode at the
       slow corners.
     - minor
     - At tt the margin is 60 mV (operating point deck). linearity reads at most
       0.031 mV at ss_hot and 0.013 mV at ss_cold, with no sign of a mirror in
       triode. The operating point at ss_hot was not printed.
     - linearity at every corner.
   * - X3
     - Lifting NC in economy mode moves the NMOS pair's hand-over.
     - minor
     - linearity at ss_cold reads 0.013 mV in both modes, so no gap opens
       between the pair regions.
     - linearity at ss_cold.
   * - X4
     - A MODE edge steps the mirror sources by 40 to 57 mV and may fire a
       boost.
     - minor
     - Run: mode_change_glitch reads at most 0.21 mV and mode_change_settle
       84.6 % (ss_hot).
     - mode_change_glitch, mode_change_settle at every corner.
   * - X5
     - A reference lost while running leaves ABN discharging for milliseconds,
       and through the diode pull-up the output PMOS drives the column to VDD.
     - serious
     - Fixed for the class-AB control. Switches on HOLD and HOLDB turn it off
       in pb_input, and GAP has a plain switch to VDD again (design notes,
       "Hold-off current through the class-AB control"). At ff_hot the pull-up
       boost still leaks for 0.3 us before HOLD rises, so hold_entry_move reads
       19.85 mV there in fast mode and stands in the pending list (design
       notes, "Boost leak when the reference is lost").
     - hold_entry_move, hold_entry_iq at every corner.
   * - X6
     - The diode's midpoint is held by leakage only, and the shunt hides it.
     - minor
     - The diode is gone with X5's fix. The node that made ss_cold fall back
       on the extracted buffer was not named.
     - The sign-off run's notes.
   * - X7
     - The 280 uA state that the loop bench's fallback once found was never
       shown to be false.
     - minor
     - Not run. startup ramps VDD and steps a late reference, and reaches the
       normal state at every corner.
     - startup; a run from that state's node voltages is open.
   * - X8
     - The column is driven, not left floating, in hold-off.
     - minor
     - Fixed with X5. The column moves by at most 1.76 mV after the reference
       goes at tt, ss_cold and ss_hot, and by 19.85 mV at ff_hot (X5).
     - hold_entry_move.
   * - X9
     - No bench covered start-up from hold-off.
     - minor
     - startup has a late reference current, and reads at most 3.54 us
       (ss_cold).
     - startup at every corner.
   * - X10
     - A weak reference passes HOLD slowly through mid-rail, where the
       switches and the bias fight.
     - minor
     - Not run on this design. The sweep of IREF in V4 predates the change.
     - No row; an IREF sweep is open.

Review of the hold-off switches in the input stage
--------------------------------------------------

X5's fix gives pb_input two ports, HOLD and HOLDB, so a third reviewer who had
no part in it read the specification and the design notes and worked cases by
hand. It ran nothing, and found no serious case. Seven minor findings came
back.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Y1
     - The GAN switch and XMA4 turn on near 0.6 V of HOLD, XMA5 and the GAP
       switch only at the inverter's trip, so for a few tenths of a
       microsecond XMA1 alone can push the output PMOS to a few times its idle,
       about 1 to 3 mV at 1 nF and 10 to 30 mV at 100 pF.
     - minor
     - No change. hold_entry loads 1 nF only.
     - hold_entry_move at 1 nF; a 100 pF case is open.
   * - Y2
     - In hold-off the column floats and drifts at the leakage balance, which
       the 90 us reading of hold_entry does not reach.
     - minor
     - The datasheet says that the column is left at high impedance without a
       reference. No long run was made.
     - hold_entry at every corner (90 us only).
   * - Y3
     - No bench covers the reference coming back.
     - minor
     - startup steps a late reference current and reads at most 3.54 us. INP
       moving during hold-off was not run.
     - startup at every corner.
   * - Y4
     - A weak or slowly ramping reference leaves the buffer weakly biased, and
       HOLD may chatter near its threshold.
     - minor
     - Not run on this design.
     - No row; an IREF sweep is open.
   * - Y5
     - Rows near their limits were rerun at tt on the schematic only.
     - minor
     - The whole sign-off run on the extracted buffer was made after the change.
     - Every row; the README's results.
   * - Y6
     - A MODE change that interrupts HOLD's pull-down could dump ABN.
     - minor
     - mode_change reads as before. HOLD's peak is not printed.
     - mode_change_settle, mode_change_glitch.
   * - Y7
     - XMA5's body must sit on VDD and XMA4 needs a substrate tie within
       20 um.
     - minor
     - LVS matches the schematic, whose XMA5 body is VDD, and layout/rules.py
       checks LU.b on the whole cell.
     - LVS; layout/rules.py.

Findings on the signed-off buffer
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The loop bench's three levels stepped over the NMOS pair's turn-on,
       where W1's wiring left 43.8 degrees (ff, 3.6 V, -20 C, economy,
       100 pF).
     - serious
     - Levels 1.00 to 1.40 V; empty tracks beside W1 and Y1.
     - stability, stability_ff_cold.
   * - K2
     - Documents gave INP as 0 to VDD, no overshoot on any step, model
       agreement at ff_hot against an unresolved 5 ns step, and start-up times
       without their ramp.
     - minor
     - Each claim states its conditions.
     - Runs named in the datasheet.
