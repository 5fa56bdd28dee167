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

Boost too weak near the far rail
--------------------------------

In the first cut the boost gate was driven by a 1:12 current mirror, so the gate
swung only as far as the mirror diode's own gate-source voltage, about 1.05 V.
At ss_hot the boost then carried 1.5 to 2.2 mA with the column 0.2 V from its
rail, and a full swing took 3.15 us (rise) and 3.51 us (fall) in fast mode. A DC
sweep of the boost devices alone at ss_hot showed what they need for 3 mA at
0.2 V from the rail: 1.9 V of gate drive for the 160 um PMOS and 1.7 V for the
60 um NMOS.

The boost pair is now twice as wide (PMOS 320/0.4 um, NMOS 120/0.45 um) and each
gate diode is small against its boost device (1:40 and 1:15), driven 1:4 from
the comparator diode. The gate then swings about 1.4 V at ss_hot, and the boost
gives 3.7 to 4.0 mA there with the column 0.25 V from the rail (probe deck on the
settle waveform, supply current at that instant).

Late release from a railed class-AB gate
----------------------------------------

With the stronger boost, 1 nF overshot by 75 to 190 mV and 100 pF hunted at
every corner but ss_hot. Printing GAP, GAN and the comparator nodes over a
100 pF step at tt showed why. During the slew GAP sat at 0.05 V, and it stayed
there until the column had passed its target, because the input stage pulls it
back with only 2 Iu. The comparator reads the class-AB current from GAP, so it
saw full current for another 40 to 50 ns. At 20 V/us that is most of a volt.

We clamp both class-AB gates with source followers biased from PB and NB, so
GAP stops about 0.8 V below its idle level and GAN about 0.8 V above. The
replica current is then capped near 20 uA at ss_hot, which is why the gain now
sits in the gate driver. The slope lead's offset is 3 Iu instead of 4, so its
knee is near 3 V/us. The 1 nF overshoot fell to 7 to 38 mV (rising steps) and
under 7 mV (falling steps).

Hunting between the two boosts at 100 pF
----------------------------------------

The clamp alone did not stop 100 pF from hunting. Any overshoot larger than the
comparator dead band (a few millivolts) fired the opposite boost, whose own
overshoot fired the first one again, with a period of about 100 ns. The
input stage's recovery delay of about 20 ns sets the overshoot, and no gain
setting we tried made it shrink from cycle to cycle.

Each boost now pulls a hold node of the other comparator low while it runs. Iu
recharges that node through a 0.15 pF MIM capacitor, so the opposite boost stays
off for about 0.35 us after a release in fast mode (0.9 us in economy mode).
At 100 pF the class-AB loop takes back the overshoot in that time, and at 1 nF
the opposite boost is still free to act afterwards. Fast-mode 100 pF steps now
settle in 0.5 to 0.6 us at every corner, with 43 to 102 mV of overshoot.

Operating point lost at ss_cold
-------------------------------

With the comparator thresholds at about 2.2 times idle (1 Iu for the PMOS
replica, 3 Iu for the NMOS one), ngspice found no operating point in the loop
bench at ss_cold. Dynamic and true gmin stepping and source stepping all failed,
the run fell back to a transient operating point, and the loop post script saw
a loop gain that never crossed 0 dB. Raising the iteration limits made it worse.
Swapping parts between a converging and a failing copy of pb_comp traced it to
the NMOS replica against 3 Iu. The same replica converged against 6 Iu, so at
ss_cold the class-AB NMOS idles far enough above nominal somewhere in the sweep
to bring its replica close to the threshold. The thresholds are now 1.5 Iu
(PMOS side) and 5 Iu (NMOS side), about 3.3 and 4 times idle, and the loop bench
converges at all four corners.

Boost conducting with no reference current
------------------------------------------

With IREF absent every sink and source on NB and PB stops, GAP and GAN float,
and a 0 A reference drew up to 42 uA at tt (10.7 uA on the first cut) through
the boost and class-AB pairs. A HOLD node in pb_comp is pulled up by two long
PMOS in series (0.3/40 um each, about 0.4 uA) and down by 3 Iu on NB. With bias
it sits low. Without bias it goes high, and through HOLD and its inverter both
comparator nodes go to their off rail and GAP and GAN to theirs. The hold_off
bench now reads at most 0.12 uA.

The first version used a pull-up of 0.3/20 um devices, which cost 0.75 uA of
idle current and put iq_eco over 7 uA at tt. With the 40 um devices the hold-off
and the operating point both hold. A version without the GAP and GAN switches
held only to 4 to 7 uA. Note that a weak reference is worse than none: a probe
with 10 to 100 nA of IREF drew 17 to 35 uA in fast mode (probe deck outside the
benches, on the circuit before the clamp). No row covers that case yet.

Phase margin at ff_hot
----------------------

The clamps and the boost changes left 49.0 degrees at ff_hot, 100 pF, fast
mode. The fast Rc segment went from 78 to 84 um (about 590 ohm with the gate),
which gives 51.4 degrees there and raised the slowest fast settling by well
under 0.1 us.

Idle current under mismatch
---------------------------

On the circuit of commit 10ed7ba the idle bench at tt read 14.96 to 15.36 uA
(fast) and 6.46 to 6.70 uA (economy), inside the limits, but over 30 mismatch
samples 10 of 150 fast values and 18 of 150 economy values exceeded 16 and
7 uA (worst 17.05 and 7.57 uA on the schematic, 16.16 and 7.20 uA extracted).

We found the cause with a sensitivity run on the schematic (a probe deck kept
outside the project): a 1 mV source in series with each gate in turn, the supply
current read at the operating point, and each device's share scaled by its
threshold sigma from the kit's mismatch model (7 mV um for NMOS, 4.5 mV um for
PMOS). The spread was 0.54 uA (fast) and 0.30 uA (economy) for one sigma. Most
of it came from the class-AB bias copies, XMS3 at 1/0.6 um alone giving 0.32 uA,
and from the NMOS replica XMRN (1/0.6 um, 0.20 uA), whose drain sits near VDD,
so it also drew 1.5 uA at rest instead of a third of the class-AB current. At
0.15 V in economy mode the replica gave half of the whole spread.

The fix has three parts:

- The class-AB bias copies (XMS3, XMS6) are drawn at twice the length and about
  6.5 times their old area, with widths set so that the output pair still idles
  at 3.1 uA at tt. The control halves (XMS2, XMS5) are drawn at twice the width
  and length.
- The NMOS replica is 2/1.2 um. It draws about a quarter less at rest (1.08
  against 1.50 uA at tt, fast mode), so its threshold went from 5 to 4 Iu to
  keep the trip point (about 11 Iu of class-AB current).
- The NC and PC cascode bias stacks run at Iu/4 instead of Iu/2, with widths
  chosen to hold NC and PC within 10 mV of their old levels, and the hold-off
  pull-up is 0.15 um wide (0.23 uA instead of 0.38 uA).

The sensitivity sum fell to 0.28 uA (fast) and 0.14 uA (economy) at VDD/2, and
to 0.27 and 0.15 uA at 0.15 V. At ss_hot the idle current of the output pair
moved from 2.28 to 2.03 uA (fast), and the replica's share of the class-AB
current now changes more over corners (0.35 at tt, 0.48 at ss_hot), which makes
the pull-down boost fire a little longer at ss_hot. The whole sign-off run on
the extracted buffer (``signoff run signoff/punbuf.toml`` on commit 36ca599)
reads iq_fast 13.72 to 13.96 uA and iq_eco 5.77 to 6.10 uA at tt, and the 30
samples at most 14.41 and 6.63 uA. The slowest fast step moved from 2.38 to 2.08
us (rise, ss_hot), and the worst phase margin from 47.6 to 48.3 degrees
(ss_cold, 100 pF, fast mode).

Wiring on the high-impedance nodes
----------------------------------

The first assembly of the drawn buffer ran every port of each block as a
full-width Metal2 track, and the extracted netlist carried 96 fF on GAP, 88 fF on
GAN, 57 and 66 fF on the comparator nodes and 93 to 99 fF on the boost gates,
against the 5 to 10 fF that the schematic's wire loads had estimated. On that
netlist the phase margin fell to 36 degrees at ff_hot (100 pF, fast mode), the
loop bench lost its operating point at ss_cold, and the 1 nF steps overshot by
about 100 mV, so the fast fall at ff_hot took 3.34 us.

Each track now spans only its taps, GAP and GAN rise straight from the output
pair into pb_comp, and quiet nets separate the sensitive pairs. The extracted
wiring is now 36 fF on GAP, 29 fF on GAN, 51 and 59 fF on CP and CN, 60 and 45 fF
on GBP and GBN. The rest of the margin was bought with Rc: the fast segment went
from 84 to 92 um (about 650 ohm with the gate). On the extracted buffer the worst
phase margin is 47.6 degrees (ff_hot, 100 pF, fast mode), short of the 50 degrees
we aimed for, and the slowest fast step is 2.38 us (rise at ss_hot). The comparator
nodes are still well above the 20 fF we wanted, and most of the remaining 1 nF
overshoot (40 to 80 mV) comes from their delay. A pb_comp floor plan that keeps CP
and CN short is the next step.

Phase-margin dip where the NMOS pair turns on
---------------------------------------------

The phase margin dips where the NMOS pair turns on, at INP of about 1.05 to
1.3 V, and the dip is deepest cold with typical and fast devices. The loop
bench therefore steps INP from 1.00 to 1.40 V in 50 mV steps as well as holding
it near either rail and at VDD/2, and the row stability_ff_cold runs it at ff,
3.6 V, -20 C with bcs passives, a point that no sign-off corner reaches. There
the extracted buffer read 43.8 degrees in economy mode at 100 pF and INP 1.10 V
(loop bench on commit 29c1d4a).

The loss came from wiring capacitance on W1, the bottom mirror's gate. At that
point 5 fF more on W1 cost 2.0 degrees, against 0.6 to 0.9 degrees on Z2, Y1 or
X1, and a coupling capacitor cost the same whether it went to the neighbouring
net or to ground. W1 carried 28 fF of wiring, 7.9 fF of it to the ABN track
beside it at 0.6 um pitch (extracted netlist of commit 29c1d4a). An empty Metal2
track now separates W1 from ABN, two empty lanes separate it from ABP and from
NC and PC, and another empty track separates Y1, which follows W1 through the
floating source, from PC. On commit 6b3240a W1 carries 21.6 fF and Y1 10.4 fF
instead of 13.2 fF, and pb_input is 1.2 um wider and taller.

Less capacitance on the input stage's nodes also speeds up the fast-mode rise
at ff_hot, where the model is already too slow (see "Real-number model against
the transistors"). Spacing Z2 and X1 from their neighbours as well gave 49.7
degrees but moved model_agreement from 21.1 to 44.6 % (a variant of commit
6b3240a, given in its commit message), so only W1 and Y1 are spaced.

Operating point of the extracted buffer at ss_cold
--------------------------------------------------

Even with the wiring cut, the loop bench found no operating point on the
extracted netlist at ss_cold. Gmin stepping, source stepping, a .nodeset on the
column, OUT and INN, and KLU all failed, and ngspice's transient fallback left
the column at VDD with 280 uA drawn. The startup bench, whose supply ramps, settles
on the same netlist at ss_cold in 2.4 us, so the stuck state is the fallback's and
not the circuit's. The loop bench now sets ``rshunt=1e13``: a 10 Tohm shunt on
every node, three decades above the highest node resistance here, with which
Newton converges at every corner. At tt with 100 pF in fast mode, where the
operating point converged without it, the worst margin reads 51.137 degrees
without the shunt and 51.139 degrees with it; the other loads were not compared.

Figures in the two sections above come from
``signoff sim signoff/punbuf.toml BENCH --corner C`` on the extracted buffer of
commit dd00b44 and the commit before it.

Overshoot at 100 pF
-------------------

We aimed for under 50 mV of overshoot at 100 pF and did not get there. On the
extracted buffer a fast-mode full swing into 100 pF overshoots by 126 and 169 mV
(rise and fall) at tt, 120 and 176 mV at ss_cold, 78 and 121 mV at ss_hot and
133 and 153 mV at ff_hot, and settles to 3 mV in 0.50 to 0.79 us (probe deck
with the column and supply currents, run through the extracted configuration
of commit dd00b44). The overshoot is the column slope times the input stage's
recovery delay: at 100 pF the class-AB pair alone, at its clamp current, moves the
column at 4 to 10 V/us, and GAP and GAN need 20 to 30 ns to leave their clamps
once OUT passes INP. The refractory hold keeps the opposite boost from acting on
it, and the class-AB loop (Rc CL of 65 ns) takes it back well inside the window.
Bringing it under 50 mV would need a faster recovery of the input stage (more
tail current while slewing) rather than a change in the boost path.

Economy offset on the extracted buffer
--------------------------------------

The whole sign-off run on the extracted buffer of commit dd00b44 read
offset_eco_low as 13.50 mV, mean and 3 sigma of its 30 samples, against 12 mV.
With another seed (``--seed 7``) it read 8.38 mV, and after the idle current
change (commit 36ca599) it read -12.09 mV, now on the low side. The same change
moved the schematic figure from 8.58 to 12.37 mV. Adding or removing a device
changes which random draws each device gets, so a 30-sample estimate of 3 sigma
moves by tens of percent. We do not sign off on a chosen seed, so the row stands
in the pending list with the figure of the sign-off seed.

The sensitivity run of the section above, applied to the offset, gives a
one-sigma economy offset of 3.07 mV at 0.2 V. The bottom mirror (XMM1, XMM2,
1/4 um) gives 1.78 mV a device, because at 0.74 uA it runs in moderate
inversion and its threshold mismatch reaches the input almost one to one. The
PMOS pair gives 0.80 mV a device, the NMOS tail switches 0.70 mV and each top
source 0.47 mV. A larger mirror is the obvious cure, but its gate node W1 then
carries a pole near the unity-gain frequency. At 2.25 times the area the
economy margin at ff_hot fell by 12 degrees on the schematic, at 1.44 times by
4 degrees (5 degrees in fast mode at ss_cold), and the drawn wiring already
costs 6 to 9 degrees. Three attempts are recorded in doc/attempts/. The same
causes set linearity_mismatch, whose attempts are recorded beside them.

Mirror degeneration in economy mode
-----------------------------------

The bottom mirror now has 45 kohm of rhigh in each source (XRM1, XRM2), and
two switches on MODE (XMK1, XMK2) short them in fast mode. In economy mode at
0.2 V each mirror device carries 0.87 uA with a gm of 5.7 uS, so gm R is 0.26
and the mirror's current error from a threshold step falls by 1/(1 + gm R), to
about 1.41 mV a device of input offset against 1.78 mV. The degeneration also
raises the mirror's input resistance at W1 by the same factor, which lowers its
pole, so it was sized at the phase margin rather than the offset. A trial at
60 kohm read 8.6 mV on the schematic but left 44 degrees of economy margin at
ss_cold on the extracted buffer, below the 45-degree limit. In fast mode the
mirror carries 2.15 uA, and the same resistors took 140 mV from under GAN and
cost 7 degrees at ss_cold, 100 pF, in a trial without the switches. In fast
mode the switches leave 3.4 mV across each source. Two more devices at the
foot of the NC stack in pb_bias (XMC7, XMC8), shorted by XMKC in fast mode,
raise NC in economy mode, so the mirror keeps its drain-source margin (Z1 at
0.35 V against 0.04 V on the source and a vdsat of 0.25 V).

On commit 28d32cb at tt offset_eco_low reads -8.32 mV on the extracted buffer
(``signoff sim signoff/punbuf.toml offset --corner tt``) and 8.80 mV on the
schematic (the same with ``--schematic``), both at the 30 sign-off samples.
The design target is set on 300 samples, and
``signoff sim signoff/punbuf.toml offset --samples 300 -j 5`` on the extracted
buffer of the same commit reads -7.91 mV (mean and 3 sigma, low side; sigma
2.63 mV, the worst sample -9.07 mV) against the 9 mV target. The other five
offset rows read 4.1 to 8.2 mV in the same run. The operating point figures
above come from an ``op`` deck on the schematic at tt with the input at 0.2 V.

The hold-off switches added and removed devices after that run, which re-deals
the draws. On commit 2857061, the final circuit, the same 300-sample command
(``-j 6``) reads offset_eco_low as 8.02 mV (sigma 2.66 mV), under the 9 mV
target, and the other five rows 4.2 to 8.4 mV. The 30 sign-off samples of
commit 6e996c7, with the same circuit, read 10.21 mV for offset_eco_low and
11.10 mV for offset_fast_low, whose 300-sample figure is 8.43 mV. That spread
between a 30-sample and a 300-sample reading is the one that the design target
allows for.

linearity_mismatch did not follow. dc_lin on the same commit
(``signoff sim signoff/punbuf.toml dc_lin --corner tt``) reads 3.24 mV in
sample 30, the one value of 60 over the 2 mV limit. In that sample the economy
offset is -7.2 mV with the PMOS pair alone and -0.3 mV with the NMOS pair
alone, so the line bends by a step of 7 mV between the two regions. The step
comes from the pairs and the tail switches, which the degeneration does not
touch, and the row stays in signoff/pending.

Hold-off bench without an operating point
-----------------------------------------

After the idle current change the hold_off bench found no operating point at tt
on the schematic ("timestep too small" at IREF). With no reference the bias
nodes carry nanoamperes, and the solver had no path to ground at some of them.
The bench now has ``.option rshunt=1e13``, which draws under a picoampere a
node, and reads 6.9 nA at tt.

Hold-off current through the class-AB control
---------------------------------------------

On the extracted buffer of commit cd1edff the hold_off bench read 5.07 uA at
ss_cold, and 1.99 uA on the schematic. The hold-off switches held GAP at VDD
and GAN at VSS, but the class-AB control devices of pb_input stand between
those two nodes (XMA1, and XMA2 with its cascode XMA3), and their gates ABP and
ABN hang on bias stacks that carry no current without IREF. At ss_cold those
nodes sat where picoamperes of leakage and the bench's shunts left them, ABN at
0.78 V and ABP 0.86 V below VDD. A single control device against a stack of two
at that voltage conducts microamperes, and it did, from the GAP switch into the
GAN switch. Each DAC step couples charge onto ABN and ABP, and at -20 C no
current restores it, so on the extracted netlist the supply rose from 1.81 uA at
the first input level to 4.54 and 5.07 uA after the steps. At the hot corners
the leakage brings the nodes back, which is why only ss_cold showed it.

A first fix, on commit 0ce05e8, changed pb_comp alone. A switch on HOLDB
(XMXC) pulled PB to VDD, so that the sources feeding ABN stopped, and GAP was
pulled up through a diode-connected PMOS (XMXD), so that XMA1 carried only the
leakage of the ABP stack. boost_hold_off then read at most 0.034 uA at the four
corners on both netlists, and idle and settle_fast at tt did not move. That was
enough for a buffer powered up without a reference, but not for one that loses
the reference while running. ABN then discharges only through its own diode
stack (XMS2, XMS3) in subthreshold, over milliseconds, and meanwhile XMA2 draws
tens of microamperes out of GAP. GAP was held only by the diode, so it fell by
about 1 V and the output PMOS drove the column towards VDD. With IREF ramped
from 1 uA to 0 over 1 us once the column had settled into 1 nF, the fast-mode
column rose by 1.32 V within 100 us at tt from 1.65 V, and the supply still
drew 1.44 uA. At ss_cold the column reached the 3.0 V rail from every input
level and the supply drew 9.1 to 9.3 uA (schematic, an ngspice deck of that
ramp at 0.2 V, 1.65 V and VDD - 0.2 V).

We now switch the control devices off directly. In pb_input an NMOS on HOLD
(XMA4, 0.5/0.45 um) pulls ABN to VSS, and a PMOS on HOLDB (XMA5, 0.5/0.4 um)
pulls ABP to VDD, so pb_input has HOLD and HOLDB as ports. XMA1, XMA2 and the
floating-source copy are then off whatever the bias stacks do. GAP goes back to
a plain HOLDB switch to VDD (XMXA), and XMXD and XMXC are removed. Without XMXC,
PB rests about 0.1 V below VDD in hold-off and the PB sources leak a few tens
of nanoamperes, so boost_hold_off reads 0.02 to 0.03 uA instead of 0.0003 uA,
still well under 1 uA. After the same ramp the column now moves by 1.1 mV at
most and the supply is under 4 nA at 100 us, at tt and ss_cold, in both modes,
at every level and on both netlists. The bench hold_entry keeps the case at
VDD - 0.2 V, where the column moved most, with the rows hold_entry_move and
hold_entry_iq. Idle current, settle_fast, the loop's phase margin at tt and
startup at ss_cold read as before on the schematic. The two switches sit at the
ends of the control rows in pb_input, and HOLD and HOLDB reach them on the two
lowest middle tracks, so that the block keeps pb_comp's height.

.. list-table:: boost_hold_off with the switches on ABN and ABP, largest of the six values, uA
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
   * - tt
     - 0.029
     - 0.030
   * - ss_hot
     - 0.034
     - 0.0055
   * - ff_hot
     - 0.024
     - 0.026
   * - ss_cold
     - 0.024
     - 0.024

The figures come from ``signoff sim signoff/punbuf.toml hold_off --corner C``,
with and without ``--schematic``, on commit 49cf610, and from the ramp deck on
commit a1a5c36 (schematic) and 49cf610 (extracted).

Boost leak when the reference is lost
-------------------------------------

The sign-off run of commit 6e996c7 read hold_entry_move as 19.85 mV in fast mode
at ff_hot on the extracted buffer, against 5 mV, and 3.31 mV in economy mode
there. The other corners read at most 1.76 mV. A print of the same deck shows
the move 1 to 1.4 us after IREF reaches zero, while HOLD is still under 0.4 V
and no hold-off switch conducts yet. GBP falls from 3.48 to 3.13 V, so the
320 um boost PMOS pushes about 60 uA into the column for 0.3 us. As NB and PB
decay, the pull-up comparator's threshold sinks lose their current before its
replica does, and at ff_hot the replica wins for a moment. A hold-off inverter
skewed to trip near the NMOS threshold changed nothing on the schematic (9.74
against 9.73 mV), since the switches are not yet on (doc/attempts/
hold_entry_move-1.rst). A stronger pull-up on HOLD, so that the hold-off state
takes hold at a higher reference current, is the next try. It costs quiescent
current in both modes, and was not made. The row stands in signoff/pending.

Operating points found by the transient fallback
------------------------------------------------

The sign-off run noted for most transient benches that an operating point
converged only through ngspice's transient fallback, at one corner or more. We
ran the initial operating point of every transient bench alone, at the four
corners on the schematic and on the extracted buffer. Only ss_cold on the
extracted buffer fell back (function, settle_fast, settle_eco,
settle_steps_fast, settle_steps_eco, mode_change and idle, and the first point
of each dc_lin sweep). Everywhere else dynamic gmin stepping converged. These
benches now carry the loop bench's ``.option rshunt=1e13``, and with it dynamic
gmin stepping converges at every corner on both netlists, dc_lin's two sweeps
included. The shunt draws under a picoampere at each node.

The whole ``signoff run signoff/punbuf.toml -j 6`` on commit 28d32cb printed
no note of a transient fallback, and its figures at ss_cold agree with the
other corners (settle_fast 1.52 and 1.07 us, stability 47.2 degrees).

With the hold-off switches in pb_input the hold_off bench, which has no
reference current, fell back again at tt and ss_cold (sign-off run of commit
6e996c7), on the schematic too. A tenfold stronger shunt converged at tt but
not at ss_cold, and ``.nodeset`` on HOLD, HOLDB, PB and NB changed nothing, so
the deck now says which state the fallback leaves and prints two figures of
it: HOLD at 1 us (at VDD at every corner) and how far the supply current moves
between 5 to 15 us and 15 to 30 us of the first level. It falls from 43 to
30 nA at tt and from 36 to 24 nA at ss_cold, and reads 16 and 13 nA after the
next two levels, while at ss_hot and ff_hot, where the operating point
converges, it moves by 0.16 nA and 0 nA. The fallback's state is the hold-off
state with its bias nodes still relaxing on leakage, and boost_hold_off, which
takes the largest level, bounds the quiescent current from above
(``signoff sim signoff/punbuf.toml hold_off --corner C`` on the bench of this
change).

Real-number model against the transistors
-----------------------------------------

The first model slewed each full swing at the full drive of the DC sweep (about
9 mA at tt) and arrived 0.17 us early. On the transistors the slope lead takes
that down to about 5 mA, but only after the column has moved 0.5 to 0.85 V: its
node must first charge through the MIM capacitor to a diode drop. The model's
lead now acts once the column has swung by V_ON past the knee, measured on a
2.3 V step at 1 nF, and the slews agree to a few tens of nanoseconds.

With the boost fraction the transistors no longer overshoot. After the slew
they land 5 to 15 mV short in one to three boost bursts and finish on the Rc CL
tail, about 0.8 us at tt. The 3 mV time is set by where the last burst stops,
and whether one more burst fires turns on a millivolt or two against the
boost's DC threshold (about 10 mV at tt and 11 mV at ss_cold). We therefore
lump everything after the release into one exponential. While slewing, OUT
leads the column by the clamp current across Rc. The slew releases a recovery
time after OUT passes INP, and from then on the column current is the error over
R_TAIL of that mode and direction, until the input or the mode changes. A
resistance rather than a time constant lets the tail scale with the load.
model/characterise.py fits R_TAIL by running the model on the large rise and
fall of model/char_tran.sp (2.3 V steps, 0.5 V from each rail) until its 3 mV
time is within 0.2 % of the transistors'. No parameter comes from the full
swings that it is compared on. A first cut that also let the fraction lead OUT
in the model passed INP 0.8 to 1.2 V short of the target, where the
transistors pass at 0.23 to 0.46 V, and restarted the slew several times.

The figures below are from ``signoff sim signoff/punbuf.toml model --corner C
-j 2`` on commit 79eb5bb (the circuit of commit 21e90c5).

=======  ==========  ==========
Corner   Rise error  Fall error
=======  ==========  ==========
tt       2.3 %       10.5 %
ss_hot   10.9 %      4.7 %
ff_hot   7.6 %       10.1 %
ss_cold  21.2 %      4.5 %
=======  ==========  ==========

About 8 % of this lies in the transistors themselves. With their own release
put into the fitted exponential, the full swings come out 0.1 and 8.2 % off at
tt and 9.0 and 7.1 % at ss_hot. At ss_cold the large rise lands 14 mV short,
above the pull-up threshold, and takes one more burst, while the full swing
lands 10.6 mV short, just under it, and finishes on the Rc tail, so the two
differ by about 24 % on the transistors alone. Six recorded attempts are in
doc/attempts/, model_agreement stays in signoff/pending, and the datasheet
gives the model's settling times beside the transistors'.

Model characterisation lost under the boost fault
-------------------------------------------------

In CI's run of the boost_width_model fault, the DC deck of the characterisation
lost its operating point at ss_cold partway down the economy pull-down sweep
(column at 2.15 V, "timestep too small" in the transient fallback), so the
command stopped and model_settle_fast had no figure there. signoff counts a row
with a missing figure as an error, not as a caught fault, so the fault was
reported as not caught although ss_hot read 2.52 us. model/char_dc.sp now has
``.option rshunt=1e13``, as the hold_off bench has, and the same deck then ran
through at ss_cold with the fault applied (ngspice on CI's deck of that run).

With the longer hold the same fault stopped the command at ss_hot in both
modes ("the down boost never fired after the notch"). The quarter-width pull-up
boost has not released by the time the notch comes, 0.4 us after the step, so
the class-AB pair closes the notch alone and the pull-down hold cannot be seen.
The two holds are copies of one circuit, so model/characterise.py now gives an
unseen hold the other comparator's hold and wind-up lag and prints a note, and
it still stops when neither is seen. On a patched copy of commit 7dc5b08 at
ss_hot (``signoff sim signoff/punbuf.toml model --corner ss_hot -j 2``) the
notes name both modes, and model_settle_fast reads 3.59 us against 2.5 us, with
the transistors at 3.69 us.

Fault builds lost to the kit's temporary files
----------------------------------------------

CI on a fresh clone of commit 7355cbf stopped in the faults stage: the builds of
boost_width and boost_width_model, which signoff runs side by side, failed in
KLayout with "No such file or directory: '/tmp/via_stack_code_pre.py'". The
kit's PCell library writes each preprocessed PCell module to the temporary
folder under a fixed name, loads it and deletes it, so two builds at once delete
each other's files. The Makefile now gives every KLayout run the folder
build/tmp of its own tree as TMPDIR, and each fault is built in a copy of its
own.

Correction burst after a full swing into 1 nF
---------------------------------------------

On the extracted buffer of commit cd1edff a full swing into 1 nF overshot by
69 and 58 mV at tt (rise and fall) and by 36 to 77 mV at ss_hot and ff_hot.
The column then drifted back at Rc CL until the refractory hold ended, and the
opposite boost fired a correction burst, so the 3 mV settling time was set by
where that second burst ended. Printing OUT, GAP, GBP and the comparator nodes
over the rise (schematic with each net's extracted wiring capacitance to VSS)
showed two delays in series. During the slew the class-AB PMOS carries its
clamp current, and near the top rail it is in triode, so OUT runs only 25 to
50 mV ahead of the column. The input stage leaves slew only when OUT reaches
INP, and GAP then needs about 45 ns to come off its clamp. The boost moves the
column at 3 to 5 mV/ns through both, which is the overshoot.

A copy of each boost device at 1:14.5 of its width (XMPF, XMNF in pb_out) now
drives OUT instead of COL. Its current runs through Rc, so OUT leads the column
by Rc times a fourteenth of the boost, about 100 mV at the end of a fast-mode
slew. The input stage leaves slew that much earlier. Once it holds OUT, the
class-AB device has to take the fraction back, its replica current falls and
the boost tapers into the target. On the extracted buffer of commit dca4c0c the
full-swing overshoot into 1 nF is at most 0.002 mV at tt, ss_hot, ff_hot and
ss_cold in both modes, and settle_fast reads 1.04 and 1.08 us at tt (rise and
fall), 2.17 and 1.57 us at ss_hot, 0.87 and 1.17 us at ff_hot and 1.60 and
1.07 us at ss_cold (``signoff sim signoff/punbuf.toml settle_fast --corner C``). The ss_hot
rise lands 13 mV short, where the taper ends with the class-AB PMOS in triode,
and its Rc CL tail sets the 2.17 us. At 1:20 the lead was too short at ff_hot
(13.5 mV overshoot on the schematic) and at 1:30 more so (38 mV). The fraction
is idle with the boost, so the quiescent current and the phase margin did not
move (13.96 and 6.10 uA at tt, 51.1, 48.4 and 48.7 degrees at tt, ff_hot and
ss_cold).

Relaxation after the taper
--------------------------

With the fraction the boost does not fade out in one piece. After the taper it
stops and starts again once or twice, 20 to 60 ns apart, always with the same
sign, before the column is within 3 mV, so the settle benches count two to four
bursts a step. At mid-rail the input stage swings GAN from its clamp to below
idle and back with a period of about 45 ns, and each swing takes the boost with
it. The input stage is slewing in both directions here, since the fraction's
share of a 5 mA boost moves OUT by some 200 mV, far past the pair's linear
range. The fraction's ratio sets both the lead and this loop's gain (about 20
over the ratio on either side), and the two cannot be chosen apart: 1:30 brings
the loop gain under one but leaves 38 mV of overshoot at ff_hot. A slope lead
without its knee, a driver at two thirds of its gain, a 50 ns low-pass on the
fraction's gate and a standing bias in the lead node all left the relaxation
in place. doc/attempts/bursts_fast-1.rst to -3.rst record them, and the four
burst rows stand in signoff/pending.

Opposite burst after a small step into 100 pF
---------------------------------------------

A 100 mV step into 100 pF (below to above mid-rail, settle_steps) still fired
the opposite boost. The step slews the input stage, the boost fires for about
30 ns and the column passes its target by some 700 mV. The class-AB pair brings
it back at its sink current in about 0.25 us. The burst was too short for XMQP
to pull the hold node below 0.5 V, so the hold ended after about 0.25 us and the
opposite boost fired on the remaining overshoot. XMQP is now 8 um wide, so it
empties the hold node within such a burst, and the hold capacitors are 12 um
square (about 0.2 pF), which lengthens the hold to about 0.55 us in fast mode
and 1.4 us in economy mode (the hold node's climb to 2.3 V after a full swing at
tt, from the same probe). On the schematic with the extracted wiring
capacitance the 100 pF columns of settle_steps_fast then show no opposite burst
at tt, ss_hot, ff_hot and ss_cold. The longer hold raises mode_change_settle,
whose switch can land in a hold, to 84 % of its limit at tt and 92 % at ss_cold.
With XMQP alone at 8 um and the old capacitors ss_hot still hunted, and with
the larger capacitors alone the short burst left the node even higher.
