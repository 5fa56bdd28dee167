bursts_fast, attempt 3: the boost fraction at 1:14.5
====================================================

Change
------

The fraction of attempt 2 at 1:14.5 (XMPF 22 um in two fingers, XMNF 8 um), so
that OUT leads the column by about 100 mV at the end of a full-swing slew at
ff_hot. On the scratch copy a 1:14 fraction gave overshoot of at most 1.6 mV at
tt, ss_hot, ff_hot and ss_cold in both modes, and settle_steps_fast still
printed 3 bursts at tt and ss_hot and 2 at ff_hot. This is the committed
circuit, drawn in layout/out.py.

Command
-------

On the extracted buffer of commit dca4c0c::

   signoff sim signoff/punbuf.toml settle_fast --corner C
   signoff sim signoff/punbuf.toml settle_eco --corner C
   signoff sim signoff/punbuf.toml settle_steps_fast --corner tt
   signoff sim signoff/punbuf.toml settle_steps_eco --corner tt

for C in tt, ss_hot, ff_hot and ss_cold.

Figures
-------

=================== ===== ====== ====== =======
row                 tt    ss_hot ff_hot ss_cold
=================== ===== ====== ====== =======
overshoot_fast (mV) 0     0      0.002  0
overshoot_eco (mV)  0     0      0.001  0
bursts_fast         2     1      2      2
bursts_eco          3     2      3      4
bursts_steps_fast   3
bursts_steps_eco    3
=================== ===== ====== ====== =======

The opposite boost no longer fires after a full swing into 1 nF, and no
column overshoots. The bursts left are the relaxation of attempt 2 (one sign,
gaps of 20 to 60 ns) and, at 100 pF, the 100 mV step that fires the boost and
is brought back by the opposite boost after the hold. Making the relaxation
fade would need the input stage out of its clamp before the fraction takes
over, and the 100 pF step would need the boost to stay off when the class-AB
pair alone closes the error within a few Rc CL. Neither was tried here.

With the longer hold
--------------------

XMQP at 8 um and 12 um hold capacitors (design notes, "Opposite burst after a
small step into 100 pF") removed the opposite burst at 100 pF. Three more
changes were tried on the schematic with each net's extracted wiring
capacitance, ``signoff sim signoff/punbuf.toml settle_fast --corner tt
--schematic`` on a scratch copy: the gate driver at two thirds of its gain
(11 and 28 um), a 50 ns low-pass on the fraction's gate, and a standing bias of
0.025 Iu in each lead node. Each left the relaxation in place, and none was
kept.

The whole ``signoff run signoff/punbuf.toml -j 6`` on the extracted buffer of
commit 28d32cb, which carries the longer hold and the economy degeneration,
reads:

=================== ===== ====== ====== =======
row                 tt    ss_hot ff_hot ss_cold
=================== ===== ====== ====== =======
overshoot_fast (mV) 0     0      0.003  0
overshoot_eco (mV)  0     0      0.003  0
bursts_fast         3     1      2      2
bursts_eco          3     1      2      3
bursts_steps_fast   3     4      2      3
bursts_steps_eco    3     4      4      3
=================== ===== ====== ====== =======

Every burst after a step now has the sign of the first one. The settle_steps
records at ss_hot show the first burst, then one to three more of 8 to 36 ns
each, 20 to 110 ns apart, at 1 nF and at 100 pF alike.
