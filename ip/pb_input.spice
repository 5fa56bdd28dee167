* pb_input: complementary pairs, folded-cascode stacked mirror, class-AB control
.subckt pb_input VDD VSS MODE INP INN NB PB NC PC GAP GAN HOLD HOLDB

* NMOS pair, WL = 40 um^2 for 1.6 mV sigma, wide for gm/I
XMN1 X1 INN TN VSS sg13_hv_nmos w=40u l=1u
XMN2 X2 INP TN VSS sg13_hv_nmos w=40u l=1u
XMTN1 TN NB VSS VSS sg13_hv_nmos w=2u l=8u
XMTN2 TN NB VSS VSS sg13_hv_nmos w=2u l=8u
* Below NC the switches take the tail from both top nodes alike, so the branches keep Iu.
* Their split error is offset in the PMOS-only region, hence the large area.
XMWN1 X1 NC TN VSS sg13_hv_nmos w=20u l=4u
XMWN2 X2 NC TN VSS sg13_hv_nmos w=20u l=4u

* PMOS pair, WL = 32 um^2
XMP1 Z1 INN TP VDD sg13_hv_pmos w=32u l=1u
XMP2 Z2 INP TP VDD sg13_hv_pmos w=32u l=1u
XMTP1 TP PB VDD VDD sg13_hv_pmos w=2u l=4u
XMTP2 TP PB VDD VDD sg13_hv_pmos w=2u l=4u
XMWP1 Z1 PC TP VDD sg13_hv_pmos w=16u l=4u
XMWP2 Z2 PC TP VDD sg13_hv_pmos w=16u l=4u

* top current sources, 2 Iu a side; a larger 4u/8u area added pole delay and 100 pF rang
XMT1 X1 PB VDD VDD sg13_hv_pmos w=2u l=4u
XMT2 X1 PB VDD VDD sg13_hv_pmos w=2u l=4u
XMT3 X2 PB VDD VDD sg13_hv_pmos w=2u l=4u
XMT4 X2 PB VDD VDD sg13_hv_pmos w=2u l=4u

* top cascodes
XMC1 Y1 PC X1 VDD sg13_hv_pmos w=4u l=1u
XMC2 GAP PC X2 VDD sg13_hv_pmos w=4u l=1u

* bottom mirror at 0.4 V overdrive, input on the left branch
XMM1 Z1 W1 S1 VSS sg13_hv_nmos w=1u l=4u
XMM2 Z2 W1 S2 VSS sg13_hv_nmos w=1u l=4u
XMC3 W1 NC Z1 VSS sg13_hv_nmos w=2u l=1u
XMC4 GAN NC Z2 VSS sg13_hv_nmos w=2u l=1u

* mirror degeneration, economy mode only
* About 45 kohm of rhigh, gm R 0.26 at tt, for less of the mirror's threshold error. 60 kohm
* left 44 degrees of economy margin at ss_cold. The switches short it in fast mode, where the
* drop at 2.15 uA took the mirror's margin under GAN. They are 2/1 um so that their gate pads
* clear the source wiring.
XRM1 S1 VSS VSS rhigh w=0.5u l=14u
XRM2 S2 VSS VSS rhigh w=0.5u l=14u
XMK1 S1 MODE VSS VSS sg13_hv_nmos w=2u l=1u
XMK2 S2 MODE VSS VSS sg13_hv_nmos w=2u l=1u

* floating source on the left, a copy of the class-AB control
XMF1 W1 ABP Y1 VDD sg13_hv_pmos w=2u l=1u
XMF2 Y1C ABN W1 VSS sg13_hv_nmos w=2u l=1u
XMF3 Y1 PC Y1C VSS sg13_hv_nmos w=2u l=1u

* class-AB control between GAP and GAN
* The NMOS carries a cascode on PC. With 2.5 V across it alone, its impact-ionisation current
* out of GAP made the GAP/GAN pair a negative resistance at 3.6 V, and the loop gain was
* inverted below 1 kHz.
XMA1 GAN ABP GAP VDD sg13_hv_pmos w=2u l=1u
XMA2 GAPC ABN GAN VSS sg13_hv_nmos w=2u l=1u
XMA3 GAP PC GAPC VSS sg13_hv_nmos w=2u l=1u

* class-AB control off in hold-off
* With no reference the class-AB bias stacks carry no current and leave ABN and ABP floating.
* When the reference was lost with the supply up, ABN took milliseconds to fall, and XMA2 drew
* tens of uA out of GAP and pulled the column to VDD.
XMA4 ABN HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMA5 ABP HOLDB VDD VDD sg13_hv_pmos w=0.5u l=0.4u

* class-AB bias, Iu/2 a stack
* Each stack copies one output device in series with half a control device, so the output pair
* idles near 3 Iu while the control devices carry Iu/2. The copies are drawn at twice the output
* device's length, with widths that set the idle current at tt, and the control halves at twice the
* width and length. At the output device's own 0.6 um length the copies set most of the idle
* current's spread over mismatch.
XMS1 ABN PB ABNS VDD sg13_hv_pmos w=2u l=4u
XMS7 ABNS PB VDD VDD sg13_hv_pmos w=2u l=4u
XMS2 ABN ABN ANS VSS sg13_hv_nmos w=2u l=2u
XMS3 ANS ANS VSS VSS sg13_hv_nmos w=3.4u l=1.2u
XMS4 ABP NB ABPS VSS sg13_hv_nmos w=2u l=8u
XMS8 ABPS NB VSS VSS sg13_hv_nmos w=2u l=8u
XMS5 ABP ABP APS VDD sg13_hv_pmos w=2u l=2u
XMS6 APS APS VDD VDD sg13_hv_pmos w=8.5u l=1.2u
.ends pb_input
