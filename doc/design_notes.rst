Design notes
============

These are the failures met while the first transistor cut of punbuf was built,
each with its cause and the change that fixed it. Figures come from ngspice runs
at the typical corner (tt, 3.3 V, 27 C) on the schematic, by the benches of
signoff/punbuf.toml unless a note says otherwise.

Phase margin of 28 degrees with the input at 0.2 V
--------------------------------------------------

The first cut had 51 degrees at VDD/2 but only 28 degrees at 0.2 V into 100 pF
in fast mode. Two things went wrong together in the PMOS-only region. The NMOS
pair is off there, so the top current sources of the stacked mirror pushed their
whole 2 Iu down each branch instead of Iu. The class-AB control devices then ran
at twice their current, and their translinear loop halved the idle current of
the output pair (1.75 uA against 3.7 uA at VDD/2), and with it gm2. On top of
that gm1 is the PMOS pair's alone.

We added current switches beside each pair (gate NC for the NMOS pair, PC for the
PMOS pair). When the common mode leaves a pair's range, its tail current is taken
from both summing nodes alike, so the branch currents, the class-AB idle current
and the bottom mirror's bias stay put across the input range. The pairs were
also made wider at the same gate area (NMOS 40/1, PMOS 32/1) to raise gm/I, and
the fast-mode Rc went from 450 to about 600 ohm including the transmission gate.
The loop bench now reads 53 to 59 degrees at 100 pF in fast mode.

The plan's gm2 of 250 uS cannot be had
--------------------------------------

At 3 to 4 uA the sg13_hv output devices sit in moderate inversion unless their
gates are made very wide, because k' is only about 110 uA/V^2 (NMOS) and
28 uA/V^2 (PMOS). We measured gm/I of about 13/V, so gm2 is about 100 uS for
both devices at 3.7 uA, not 250 uS. Widening the gates to reach weak inversion
adds as much C1 as it adds gm2. We kept the class-AB idle near 3 Iu and raised
Rc instead, since K grows with the square of Rc.

Quiescent current of 16.2 uA
----------------------------

With the class-AB bias stacks at Iu each and a replica that ran at 1/3.6 of its
class-AB device, the supply current was 16.2 uA at VDD/2 in fast mode, over the
16 uA limit. The stacks now carry Iu/2 (two unit sources in series), with the
copied control device at half width so that the output pair still idles near
3 Iu. The idle bench reads 13.5 to 14.3 uA in fast mode and 5.5 to 6.0 uA in
economy mode.

Narrow replica ran high
-----------------------

The NMOS replica of the pull-down comparator, drawn at 0.5/0.6 um for a 1/6
ratio to the 3/0.6 um class-AB NMOS, carried 1.03 uA against 3.7 uA, a ratio of
3.6, because of the narrow-width effect. Its length was doubled (0.5/1.2 um).
The cost is a different slope at high current, which makes the pull-down boost
release a little earlier than the pull-up one.

Boost released at 25 mV, then a slow Rc CL tail
-----------------------------------------------

With the threshold at six times the replica's idle current the boost let go
with the column still 20 to 30 mV away, and the class-AB pair alone finished
the step with a time constant of Rc CL (0.6 us in fast mode, 1.5 us in economy
mode). The threshold is now four times idle (2 Iu against a replica near
Iu/2), which leaves the dead band at about 7 mV in both modes.

Boost hunting at 100 pF
-----------------------

The comparators drive the boost gates through current mirrors (into a diode,
then 12 times into the boost device), so the boost current is proportional to
the replica's excess over the threshold. With 100 pF the loop through the boost
is ten times faster than with 1 nF, while the delay of the mirrors is the same.
The first cut overshot to the rail and fired both boosts alternately three
times before it settled. Raising the pull-down gain to 4 turned this into a
sustained oscillation of 0.7 V at 10 MHz.

We added a slope lead to each comparator. A MIM capacitor from COL feeds a
small diode, and a 1:12 mirror takes that current back out of the comparator
node. The boost current then becomes (gain x excess) / (1 + gain x 12 x Cd / CL),
which removes most of the boost gain at 100 pF and little at 1 nF. This needed
COL as a new port of pb_comp.

The first lead (0.5 pF, driver gain 2 x 12) settled every 100 pF step at the
typical corner but hunted for several microseconds in the fast hot corner
(ff, 3.6 V, 85 C), in fast mode. The driver mirror is now 1:1 (gain 1 x 12 on
the pull-up side, 1 x 15 on the pull-down side) and the lead capacitor is 1 pF.
Four unit sinks on the lead diode keep the lead off below a column slope of
about 4 V/us, so that the slow tail at 1 nF keeps its full boost.

What is left: at 100 pF the column still overshoots by 170 to 200 mV and rings
out in about 0.7 us. The overshoot is mostly the class-AB output, which is held
at the rail during the slew and recovers at the rate set by the input stage's
tail current into C1.

Larger top sources made 100 pF ring
-----------------------------------

To cut offset in the single-pair regions, the top current sources of the
stacked mirror were drawn at 4/8 um instead of 2/4 um. Offset improved by
about 1 mV, but the added capacitance on the folding nodes moved a pole down,
and the 100 pF DUTs of the function bench rang for the whole window at the
typical corner. The sources are back at 2/4 um. The tail switches, whose gates
sit on a fixed bias and which carry no signal, stay large, and the offset bench
still reads under 9.5 mV (mean plus 3 sigma) at every level and mode.

IREF isolation resistor and the operating point
-----------------------------------------------

The reference diode first reached its gates through a 10 um rsil resistor,
meant to filter NB. During the first Newton steps of the operating point the
resistor's OSDI model warned that V(i2,c) was above its vmax, and some benches
found no operating point at all and fell back to a transient start. The
resistor is replaced by an always-on NMOS switch (gate at VDD), which carries
only gate current, and every bench now finds its operating point by gmin
stepping.

Phase margin of 417 degrees in the fast hot corner
--------------------------------------------------

The first loop bench found the phase margin inside the ngspice deck, with the
phase of the loop gain read by cph and 180 degrees added at the unity-gain
frequency. In the fast hot corner (ff_hot) in economy mode it printed 417 to
443 degrees, and the stability row passed for a wrong reason. There the loop
gain starts at -180 degrees at 0.01 Hz (103.7 dB), falls to about -259 degrees
near 1 kHz and comes back to about -97 degrees at the unity-gain frequency of
about 1.7 MHz; cph, which starts its unwrapping from the first point, carried a
full turn into the figure.

The deck now only writes the loop gain (frequency, real and imaginary part) for
each DUT, and a post script (benches/loop_pm.py, with tests in
tests/test_loop_pm.py) unwraps the phase, anchors the lowest-frequency phase in
(-270, 90] degrees and takes the margin at the last downward 0 dB crossing.

Loop gain inverted at low frequency at 3.6 V
--------------------------------------------

With the margin read correctly, the economy-mode loop gain at ff_hot still
started at -180 degrees (119 dB at 1 Hz). Only two things were needed for it:
VDD at 3.6 V (it also showed with the typical models at 3.6 V, not at 3.3 V)
and economy mode. With the loop broken, 1 A of AC current into GAP met
-530 Mohm at 10 Hz: the node pair GAP/GAN was a negative resistance. Probes of
the class-AB control showed the cause. The NMOS between GAP and GAN had about
2.5 V across it, and its drain current rose 0.1 % more than its source current
when GAN moved: impact ionisation sends a bulk current out of GAP that GAN
controls through that device. At the tiny output conductances of the cascoded
mirror, this outweighs everything else at the node, so the open loop had a
right-half-plane pole and an inverted DC gain. The closed loop still settled,
which is why the transient benches did not show it.

Fix: a cascode on PC in series with the NMOS of the class-AB control, and the
same in its floating-source copy, so the NMOS sees about 1.1 V. At ff_hot the
loop gain at 10 Hz now lies between -0.2 and -11 degrees in every case. The
post script now refuses a loop gain that starts beyond -135 degrees (a wrong
sign at low frequency) whatever its margin at the crossing; with the old
circuit it fails the stability row with "inverted at 10 Hz".

Cost: the economy-mode offset at tt moved by about -0.7 mV in mean, with sigma
up 0.15 to 0.4 mV; the worst is now -10.7 mV against 12 mV. The worst phase
margin, at ff_hot, 100 pF, fast mode, went from 46.6 to 45.3 degrees (a cascode
of l = 0.45 um gave 46.0 degrees and the same offset). Figures from
`signoff sim signoff/punbuf.toml offset --corner tt` and
`signoff sim signoff/punbuf.toml loop --corner ff_hot` on commit 6173d4b.
