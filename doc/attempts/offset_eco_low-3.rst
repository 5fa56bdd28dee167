offset_eco_low, attempt 3: twice the area in the pairs and tail switches
=========================================================================

Change
------

The devices that set the rest of the economy offset at 0.2 V, after the bottom
mirror, were drawn at twice the area with the same length: the NMOS pair
80/1 um (XMN1, XMN2), the PMOS pair 64/1 um (XMP1, XMP2), the NMOS tail switches
40/4 um (XMWN1, XMWN2) and the PMOS tail switches 32/4 um (XMWP1, XMWP2). Their
shares in the sensitivity sum of attempt 1 are 0.80, 0.70 and 0.47 mV a device
for the PMOS pair, the NMOS tail switches and the top sources. At twice the
area the sum falls from 3.07 to 2.81 mV.

Command
-------

The four blocks as committed with this file, pb_input changed as above, in a
scratch configuration that includes signoff/punbuf.limits.toml and lists the
blocks' schematics::

   signoff sim CONFIG offset --corner tt --samples 30
   signoff sim CONFIG loop --corner ff_hot

Figures
-------

offset_eco_low read 11.40 mV (mean and 3 sigma, schematic), against 12.37 mV
without the change at the same seed. The phase margin at ff_hot fell from 60.2 to
53.3 degrees in economy mode and from 57.3 to 54.1 degrees in fast mode
(100 pF), because the wider drains load the folding nodes. The offset gain is
too small to pay for the margin that the drawn buffer does not have. Not
adopted.
