model_agreement, attempt 1: slew, release and hold from a large step
====================================================================

Change
------

The first model that ran at every corner. A column error larger than the
class-AB pair's clamp times Rc starts a slew at the full drive of the DC sweep,
less the slope lead, which takes hold after a column swing measured on a 2.3 V
step at 1 nF and 100 pF. The slew ends a recovery time after OUT passes INP
(from the same step), and the opposite boost is then held off for a time
measured with a notch in the input soon after a release. Small errors settle
through the boost's proportional range from the DC sweep of column current
against error, with the error seen by the input stage lagging the true error by
the loop's response time.

Command
-------

The model files as they stood then, not committed, on the extracted buffer of
commit 1f5c4d0::

   signoff sim signoff/punbuf.toml model --corner CORNER

Figures
-------

err_pct, rise and fall: tt 9.0 and 38.1 %, ss_hot 31.3 and 54.6 %, ff_hot 23.4
and 48.9 %, ss_cold 35.2 and 41.6 %. The slew and the first overshoot came out
close. The lagged error carried the opposite boost's burst past the target, so
the model settled early on the rise, and the falls missed the burst sequence.
