bursts_fast, attempt 2: a boost fraction on OUT at 1:20 and 1:30
================================================================

Change
------

A copy of each boost device at 1:20 of its width drives OUT instead of COL
(XMPF 16 um, XMNF 6 um). Its current runs through Rc, so OUT leads the column
by Rc times the fraction and the input stage leaves slew before the column
arrives. Once it holds OUT again, the class-AB device has to take the fraction
back, its replica falls, and the boost tapers. The clamps, the slope lead with
its knee and the refractory hold were kept. A second try used 1:30 (11 and
4 um), and a third took the fraction together with the knee-less lead of
attempt 1.

Command
-------

As in attempt 1, settle_fast at tt, ss_hot, ff_hot and ss_cold, settle_eco at
tt and ss_hot, and settle_steps_fast at tt.

Figures
-------

At 1:20 the correction burst into 1 nF was gone at tt, ss_hot and ss_cold
(overshoot under 0.02 mV, settle_fast 0.56 and 1.25 us at tt, 1.70 and 1.67 us
at ss_hot, 0.98 and 1.23 us at ss_cold), but the rise at ff_hot overshot by
13.5 mV. At 1:30 it overshot by 38.3 mV. settle_steps_fast at tt printed 2
bursts at 1:20 and 2 at 1:30. The extra bursts are of one sign: after the
taper the boost stops and starts again within 30 to 60 ns, once or twice. The
fraction closes a loop through the input stage, which is still pulling GAP off
its clamp at the end of the slew, so the boost relaxes instead of fading out.
A 100 mV step into 100 pF (below to above mid-rail) also fires the boost for
30 ns, overshoots by about 700 mV, and the opposite boost takes it back after
the hold, as it did before the change (3 bursts at tt without the fraction).
With the knee-less lead the rise at ss_hot took 3.07 us, because the lead node
held the comparator off in the tail. Not adopted as such.
