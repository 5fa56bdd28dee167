* pb_comp: current comparators on the class-AB replicas, boost gate drivers
.subckt pb_comp VDD VSS NB PB GAP GAN GBP GBN COL

* pull-up comparator
* Replica of the class-AB PMOS at about 1/6 against 2 Iu, so it trips near four times idle.
XMRP CP GAP VDD VDD sg13_hv_pmos w=1u l=0.6u
XMTP1 CP NB VSS VSS sg13_hv_nmos w=2u l=8u
XMTP2 CP NB VSS VSS sg13_hv_nmos w=2u l=8u

* pull-up driver, gain 1 x 12 into the boost
* A mirror gain of 2 made the boost hunt at 100 pF in the fast hot corner, so it is 1.
XMDP CP CP VSS VSS sg13_hv_nmos w=4u l=0.45u
XMGP GBP CP VSS VSS sg13_hv_nmos w=4u l=0.45u
* boost PMOS is 160u/0.4u, so 13.3u/0.4u mirrors the gate current 12 times
XMHP GBP GBP VDD VDD sg13_hv_pmos w=13.3u l=0.4u

* pull-up slope lead
* A rising column pushes the current of CDP (1 pF) into SP, and 12 times it leaves the
* comparator node, so the boost releases early in proportion to the column slope. The
* four sinks (4 Iu) hold that current back until the slope passes about 4 V/us, so the
* lead acts at 100 pF (tens of V/us) far more than at 1 nF.
XCDP COL SP cap_cmim w=25.8u l=25.8u
* diode of the 1:12 lead mirror
XMSP1 SP SP VSS VSS sg13_hv_nmos w=1u l=0.45u
* offset sinks, Iu each, long for a small leakage-free offset
XMOP1 SP NB VSS VSS sg13_hv_nmos w=2u l=8u
XMOP2 SP NB VSS VSS sg13_hv_nmos w=2u l=8u
XMOP3 SP NB VSS VSS sg13_hv_nmos w=2u l=8u
XMOP4 SP NB VSS VSS sg13_hv_nmos w=2u l=8u
* output of the 1:12 lead mirror on the comparator node
XMSP2 CP SP VSS VSS sg13_hv_nmos w=12u l=0.45u

* pull-down comparator
* A narrow replica runs high, so its length is doubled to bring it near 1/6 of the class-AB NMOS.
XMRN CN GAN VSS VSS sg13_hv_nmos w=0.5u l=1.2u
XMTN1 CN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMTN2 CN PB VDD VDD sg13_hv_pmos w=2u l=4u

* pull-down driver, gain 1 x 15 into the boost (boost NMOS 60u/0.45u against a 4u/0.45u diode)
XMDN CN CN VDD VDD sg13_hv_pmos w=10u l=0.4u
XMGN GBN CN VDD VDD sg13_hv_pmos w=10u l=0.4u
XMHN GBN GBN VSS VSS sg13_hv_nmos w=4u l=0.45u

* pull-down slope lead, the mirror image of the pull-up one (PMOS mirror 1:12 scaled for k'p)
XCDN SN COL cap_cmim w=25.8u l=25.8u
XMSN1 SN SN VDD VDD sg13_hv_pmos w=3u l=0.4u
* offset sources, Iu each
XMON1 SN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMON2 SN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMON3 SN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMON4 SN PB VDD VDD sg13_hv_pmos w=2u l=4u
* output of the 1:12 lead mirror on the comparator node
XMSN2 CN SN VDD VDD sg13_hv_pmos w=36u l=0.4u
.ends pb_comp
