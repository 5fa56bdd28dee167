offset_eco_low, attempt 2: bottom mirror at 2.25 times the area, and the economy Rc
==================================================================================

Change
------

The bottom mirror (XMM1 and XMM2 in pb_input) was drawn at 1.5/6 um instead of
1/4 um, which cuts the mirror's share of the sensitivity sum (attempt 1) from
1.78 to 1.19 mV a device, 2.43 mV in all. Since the margin lost in attempt 1 was
in economy mode, the economy segment of Rc (XRE) was then swept at 70, 100, 175
and 215 um against its 135 um, to find whether a different Rc wins the margin
back.

Command
-------

The four blocks as committed with this file, with the changes above, in a
scratch configuration that includes signoff/punbuf.limits.toml and lists the
blocks' schematics::

   signoff sim CONFIG offset --corner tt --samples 30
   signoff sim CONFIG loop --corner ff_hot

Figures
-------

offset_eco_low read 9.08 mV (mean and 3 sigma, schematic), against 12.37 mV
without the change at the same seed. The phase margin at ff_hot (economy mode,
100 pF) fell from 60.2 to 48.5 degrees. With XRE at 70, 100, 175 and 215 um it
read 48.1, 48.9, 47.4 and 45.9 degrees: a larger Rc raises the unity-gain
frequency towards the mirror pole, and a smaller one gains nothing. The drawn
wiring costs 6 to 9 degrees on top of the schematic (design notes, "Wiring on
the high-impedance nodes"), which would leave about 40 degrees against the
45 degree limit. Not adopted.
