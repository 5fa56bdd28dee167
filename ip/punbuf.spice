* punbuf: rail-to-rail class-AB column buffer
.include pb_bias.spice
.include pb_input.spice
.include pb_comp.spice
.include pb_out.spice

.subckt punbuf VDD VSS IREF MODE INP INN OUT COL
XBIAS VDD VSS IREF MODE MODEB NB PB NC PC pb_bias
XIN VDD VSS INP INN NB PB NC PC GAP GAN pb_input
XCMP VDD VSS NB PB GAP GAN GBP GBN COL pb_comp
XOUT VDD VSS MODE MODEB GAP GAN GBP GBN OUT COL pb_out

* estimated wire loads
XW1 GAP VSS cparasitic c=5f
XW2 GAN VSS cparasitic c=5f
XW3 GBP VSS cparasitic c=10f
XW4 GBN VSS cparasitic c=10f
XW5 OUT VSS cparasitic c=10f
XW6 COL VSS cparasitic c=20f
XW7 INN VSS cparasitic c=5f
XW8 INP VSS cparasitic c=5f
.ends punbuf
