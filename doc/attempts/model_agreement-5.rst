model_agreement, attempt 5: the committed model on the wider input stage
========================================================================

Change
------

None. This is the model as committed at the start of the tail work, run on the
extracted buffer with the wider input stage and the degenerated bottom mirror.
While slewing, OUT leads the column by the clamp current and the boost fraction
across Rc, and the grey-level steps compare the boost with its DC current at
half the lower peak.

Command
-------

On commit d39b310, after ``make layout``::

   signoff sim signoff/punbuf.toml model --corner tt -j 2 --out build/m_tt
   signoff sim signoff/punbuf.toml model --corner ss_hot -j 2 --out build/m_ss_hot

Figures
-------

======  =========  ==========  ===========  =========
Corner  Direction  t_tran/us   t_model/us   error/%
======  =========  ==========  ===========  =========
tt      rise       0.9742      0.5757       40.9
tt      fall       1.0721      1.2808       19.5
ss_hot  rise       2.1272      2.4443       14.9
ss_hot  fall       1.5624      1.3260       15.1
======  =========  ==========  ===========  =========

OUT's lead of clamp plus fraction puts the model's pass 0.8 to 1.2 V short of
the target, where the transistors pass at 0.23 to 0.3 V. The release then
slews again at once, and the model's last release lands at an error that turns
on where the repeats fall (1 mV short on the tt rise, 13 mV on the tt fall).
The transistors land 5 to 10 mV short after one to three bursts and finish on
the Rc CL tail, about 0.8 us at tt.
