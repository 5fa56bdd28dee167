model_agreement, attempt 6: one exponential after the release, fitted on the large steps
=======================================================================================

Change
------

While slewing, OUT now leads the column by the clamp current across Rc alone,
which puts the model's pass within about 15 % of the transistors' OUT - COL at
that point. A recovery time after the pass the slew releases, and from there
the column current is the error over R_TAIL of that mode and direction until
the input or the mode changes. The bursts and the Rc CL tail that follow a
release on the transistors are lumped into that one exponential. R_TAIL starts
from the transistors' own tail on the large rise and fall of
model/char_tran.sp, (t_settle - t_release) / ln(e_release / 3 mV) over 1 nF,
and is then searched with the model on the same two steps until its 3 mV time
is within 0.2 % of the transistors'. The recovery time is the sooner of the
large step's and the short slew's, because at ss_hot a second burst held the
large rise's current above half for 92 ns against about 50 ns elsewhere. The
full swings are compared with no parameter taken from them.

Command
-------

On commit 79eb5bb, after ``make layout``::

   signoff sim signoff/punbuf.toml model --corner CORNER -j 2 --out build/m6_CORNER

Figures
-------

======  =========  ==========  ===========  =========
Corner  Direction  t_tran/us   t_model/us   error/%
======  =========  ==========  ===========  =========
tt      rise       0.9742      0.9964       2.3
tt      fall       1.0721      1.1842       10.5
ss_hot  rise       2.1272      1.8954       10.9
ss_hot  fall       1.5624      1.6360       4.7
ff_hot  rise       1.0515      1.1318       7.6
ff_hot  fall       1.1580      1.2751       10.1
ss_cold rise       1.5823      1.2473       21.2
ss_cold fall       1.0684      1.1161       4.5
======  =========  ==========  ===========  =========

The model holds the large steps to 0.2 % by construction, so what is left is
how far the transistors' full swing differs from their own large step. With
the transistors' release put into the fitted exponential directly, the full
swings come out 0.1 and 8.2 % off at tt and 9.0 and 7.1 % at ss_hot, so about
8 % of the misses is in the transistors. The ss_cold rise is the clearest. The
large rise lands 14 mV short, above the pull-up boost's DC threshold of about
11 mV, and takes one more burst, while the full swing lands at 10.6 mV, below
it, and finishes on the Rc CL tail of about 0.8 us. Whether a burst fires again
turns on a millivolt or two, and no smooth tail carries that from one step to
the other.
