linearity_mismatch, attempt 2: bottom mirror at 2.25 times the area
===================================================================

Change
------

The same circuit change as offset_eco_low, attempt 2 (offset_eco_low-2.rst in
this folder). A sample's DC deviation from the best-fit line comes from the
offset moving with the common mode: the step between the PMOS-only and NMOS-only
regions, set by the pairs and tail switches, and the bow at mid range, where
both pairs conduct and the bottom mirror's share of the offset halves. In the
sensitivity sum the bow has a sigma of 1.06 mV (fast) and 1.29 mV (economy),
most of it from the mirror, and the step 2.2 mV.

Command
-------

The four blocks as committed with this file, with the change, in a scratch
configuration that includes signoff/punbuf.limits.toml and lists the blocks'
schematics::

   signoff sim CONFIG dc_lin --corner tt --samples 30

Figures
-------

The worst dev_max of the 30 samples read 2.28 mV (schematic), against 3.12 mV
without the change at the same seed and the 2 mV limit. The phase margin at
ff_hot was 48.5 degrees (economy mode, 100 pF), about 40 degrees once the drawn
wiring is added. Not adopted.
