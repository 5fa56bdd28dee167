bursts_fast, attempt 1: slope lead without its knee
===================================================

This file and the next two record the tries at one boost burst a step. Each
try was run on settle_fast, and the later ones on the step benches too, so the
three files stand for bursts_eco, bursts_steps_fast and bursts_steps_eco as
well.

Change
------

The slope lead's knee sinks were taken out (XMOP1 to XMOP3 on the pull-up side,
XMON1 to XMON3 on the pull-down side), so that the lead feeds the comparator
the whole of the column slope times 12 pF. The comparator then balances the
class-AB replica against the slope, and the boost should taper into the target
at a time constant of 8 Rc times 12 pF (about 60 ns) at any load. A second try
kept a quarter-unit sink on each lead node, to bleed the node after the burst.

Command
-------

``signoff sim signoff/punbuf.toml settle_fast --corner C --schematic`` in a
scratch copy of the project whose block netlists carried, on each internal net,
a capacitance to VSS equal to that net's total wiring capacitance in the
extraction of the layout of commit cd1edff. Before the change this copy read
83 and 59 mV of overshoot at tt, against 69 and 58 mV on the extracted buffer.

Figures
-------

Without the sinks every corner gave one burst into 1 nF, but the release came
late: overshoot 16.8 and 22.8 mV (rise and fall) at tt, 22.4 and 14.4 mV at
ff_hot, 5.5 and 28.9 mV at ss_cold. At ss_hot the rise landed 20 mV short and
took 2.74 us. Printing the lead node showed why. During the slew the class-AB
PMOS near the top rail is in triode, so OUT runs only 25 to 50 mV ahead of the
column. The input stage leaves slew only once OUT reaches INP, and GAP then
needs about 45 ns to leave its clamp, so the boost runs on past the target.
After the burst the lead node decays in subthreshold over microseconds, and its
current still holds the comparator off in the Rc CL tail.

With a quarter-unit sink the overshoot stayed (24.8 and 26.7 mV at tt) and the
ss_hot rise still took 2.37 us. Not adopted.
