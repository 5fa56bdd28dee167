* punbuf: rail-to-rail class-AB column buffer
.include pb_bias.spice
.include pb_input.spice
.include pb_comp.spice
.include pb_out.spice

.subckt punbuf VDD VSS IREF MODE INP INN OUT COL
XBIAS VDD VSS IREF MODE MODEB NB PB NC PC pb_bias
XIN VDD VSS MODE INP INN NB PB NC PC GAP GAN HOLD HOLDB pb_input
XCMP VDD VSS NB PB GAP GAN GBP GBN COL HOLD HOLDB pb_comp
XOUT VDD VSS MODE MODEB GAP GAN GBP GBN OUT COL pb_out

.ends punbuf
