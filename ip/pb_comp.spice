* pb_comp: current comparators on the class-AB replicas, boost gate drivers
.subckt pb_comp VDD VSS NB PB GAP GAN GBP GBN COL

* pull-up comparator
* Replica of the class-AB PMOS at about 1/6 against 2 Iu, so it trips near four times idle.
XMRP CP GAP VDD VDD sg13_hv_pmos w=1u l=0.6u
XMTP1 CP NB VSS VSS sg13_hv_nmos w=2u l=8u
XMTP2 CP NB VSS VSS sg13_hv_nmos w=2u l=8u

* pull-up driver, gain 2 x 12 into the boost
XMDP CP CP VSS VSS sg13_hv_nmos w=4u l=0.45u
XMGP GBP CP VSS VSS sg13_hv_nmos w=8u l=0.45u
XMHP GBP GBP VDD VDD sg13_hv_pmos w=13.3u l=0.4u

* pull-up slope lead
* A rising column returns 12 times the current of CDP (0.5 pF) from the comparator node, which
* takes boost gain away at 100 pF far more than at 1 nF.
XCDP COL SP cap_cmim w=18.3u l=18.3u
XMSP1 SP SP VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSP2 CP SP VSS VSS sg13_hv_nmos w=12u l=0.45u

* pull-down comparator
* A narrow replica runs high, so its length is doubled to bring it near 1/6 of the class-AB NMOS.
XMRN CN GAN VSS VSS sg13_hv_nmos w=0.5u l=1.2u
XMTN1 CN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMTN2 CN PB VDD VDD sg13_hv_pmos w=2u l=4u

* pull-down driver
XMDN CN CN VDD VDD sg13_hv_pmos w=10u l=0.4u
XMGN GBN CN VDD VDD sg13_hv_pmos w=20u l=0.4u
XMHN GBN GBN VSS VSS sg13_hv_nmos w=4u l=0.45u

* pull-down slope lead
XCDN SN COL cap_cmim w=18.3u l=18.3u
XMSN1 SN SN VDD VDD sg13_hv_pmos w=3u l=0.4u
XMSN2 CN SN VDD VDD sg13_hv_pmos w=36u l=0.4u
.ends pb_comp
