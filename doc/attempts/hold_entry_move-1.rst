hold_entry_move, attempt 1: a skewed hold-off inverter
======================================================

Change
------

The hold_entry bench on the extracted buffer of commit 6e996c7 moved the
fast-mode column by 19.85 mV at ff_hot. A finer print of the same deck (HOLD,
HOLDB, GAP, GAN, the column and the supply) showed the move between 1 and
1.4 us after the reference reached zero, with HOLD still under 0.4 V and GAP
and GAN near their idle levels, while the supply drew 57 to 62 uA. The first
guess was that the GAN switch and XMA4, on HOLD, turn on near 0.6 V while the
GAP switch and XMA5 wait for the inverter's trip near 1.5 V. The inverter was
skewed so that it trips near the NMOS threshold: XMHI1 2/0.45 um and XMHI2
0.5/2 um, then XMHI1 4/0.45 um and XMHI2 0.3/4 um.

Command
-------

On scratch copies of commit 2857061 with the change in ip/pb_comp.spice::

   signoff sim signoff/punbuf.toml hold_entry --corner ff_hot --schematic

Figures
-------

hold_entry_move on the schematic read 9.74 mV unchanged, 9.73 mV with the
first skew and 9.73 mV with the second (fast mode; economy 4.1 mV in all
three). The switch order is not the cause. The move comes before HOLD reaches
any switch threshold: as NB and PB decay, the pull-up comparator's threshold
sinks lose their current before its replica does, and the boost PMOS conducts
weakly until HOLD rises. Not adopted. Raising the hold-off trip point (a
stronger pull-up on HOLD) or holding the comparator node from the reference's
own decay are the next tries; neither was made.
