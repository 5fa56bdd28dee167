model_agreement, attempt 4: the class-AB current as the input stage's integrator
================================================================================

Change
------

The drop OUT - COL across Rc became the state of the input stage: it follows the
column error through the loop's response time of the conducting side, measured
with a 2 mV step up and one back down, so that it lags when the column moves
fast. The first burst after a hold lags by the wind-up time of attempt 3
instead, and each boost reaches its DC current through its own lag. Last, the
notch moved from the large step to a short 0.5 V slew, because with the boost
narrowed (the boost_width fault) the large rise had not released by the time of
the notch, and the characterisation stopped. This is the model that is
committed.

Command
-------

As attempt 1, with model/punbuf.sv, model/characterise.py and
model/char_tran.sp as committed with this file, at all four corners.

Figures
-------

Before the wind-up lag was moved onto the drop, with both sides lagging by the
loop's response time, err_pct read: tt 41.6 and 16.3 %, ss_hot 47.8 and 12.0 %,
ff_hot 17.9 and 1.5 %, ss_cold 37.1 and 5.9 % (rise and fall). With the wind-up
lag on the drop and the notch after the large step: tt 2.2 and 21.0 %, ss_hot
8.4 and 50.8 %, ff_hot 6.7 and 16.9 %, ss_cold 11.3 and 27.7 %. As committed,
with the notch after the short slew: tt 21.2 and 20.6 %, ss_hot 16.4 and
52.3 %, ff_hot 0.2 and 16.9 %, ss_cold 15.5 and 40.8 %. The falls miss most,
because the pull-up burst after a full-swing fall runs further past its
threshold than the one after a notch, and the settling time turns on whether
that burst leaves the column inside the 3 mV band.
