offset_eco_low, attempt 1: bottom mirror at four times the area
================================================================

Change
------

The bottom mirror of the stacked mirror (XMM1 and XMM2 in pb_input) was drawn at
2/8 um instead of 1/4 um, the same W/L at four times the area. A linear
sensitivity run on the schematic (a 1 mV source in series with each gate in
turn, offset read at 0.2 V, VDD/2 and VDD-0.2 V, both modes) gives a one-sigma
economy offset of 3.07 mV at 0.2 V, of which the two mirror devices give 1.78 mV
each. They run in moderate inversion at 0.74 uA, so their threshold mismatch
reaches the input almost one to one. At four times the area that share halves,
and the sensitivity sum falls to 2.16 mV.

Command
-------

The four blocks as committed with this file, pb_input changed as above, in a
scratch configuration that includes signoff/punbuf.limits.toml and lists the
blocks' schematics::

   signoff sim CONFIG offset --corner tt --samples 30
   signoff sim CONFIG loop --corner ff_hot

Figures
-------

offset_eco_low read 7.59 mV (mean and 3 sigma, schematic), against 12.37 mV for
the circuit without the change at the same seed. The phase margin at ff_hot fell
to 32.5 degrees (economy mode, 100 pF), against 60.2 degrees without the change
and the 45 degree limit. The mirror's gate node W1 carries four times the gate
capacitance at the same transconductance, so its pole moves to a quarter and
lands near the unity-gain frequency. Not adopted.
