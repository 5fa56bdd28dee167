* pb_comp: current comparators on the class-AB replicas, boost gate drivers
.subckt pb_comp VDD VSS NB PB GAP GAN GBP GBN COL HOLD HOLDB

* class-AB gate clamps
* GAP and GAN stop about 0.8 V past idle during a slew instead of at the rail, so the input
* stage's 2 Iu brings them back to the comparator threshold in tens of nanoseconds.
XMKP VDD PB GAP VSS sg13_hv_nmos w=1u l=0.45u
XMKN VSS NB GAN GAN sg13_hv_pmos w=1u l=0.4u

* pull-up comparator
* One 1u finger of the eight-finger class-AB PMOS against 1.5 Iu, about 3.3 times its idle.
XMRP CP GAP VDD VDD sg13_hv_pmos w=1u l=0.6u
XMTP1 CP NB VSS VSS sg13_hv_nmos w=2u l=8u
XMTP2 CP NB TPS VSS sg13_hv_nmos w=2u l=8u
XMTP3 TPS NB VSS VSS sg13_hv_nmos w=2u l=8u

* pull-up driver, 1:4 then 1:40 into the boost
* The clamp caps the replica near 20 uA at ss_hot, so the gain sits in the driver. The
* boost gate then swings about 1.4 V, enough for 3 mA with COL 0.2 V from VDD.
XMDP CP CP VSS VSS sg13_hv_nmos w=4u l=0.45u
XMGP GBP CP VSS VSS sg13_hv_nmos w=16u l=0.45u
XMHP GBP GBP VDD VDD sg13_hv_pmos w=8u l=0.4u

* pull-up slope lead
* A rising column pushes the current of CDP (1 pF) into SP, and 12 times it leaves the
* comparator node. The three sinks hold it back below about 3 V/us, so at 1 nF the boost
* keeps its strength and at 100 pF the column slope is held near the knee.
XCDP COL SP cap_cmim w=25.8u l=25.8u
XMSP1 SP SP VSS VSS sg13_hv_nmos w=1u l=0.45u
XMOP1 SP NB VSS VSS sg13_hv_nmos w=2u l=8u
XMOP2 SP NB VSS VSS sg13_hv_nmos w=2u l=8u
XMOP3 SP NB VSS VSS sg13_hv_nmos w=2u l=8u
XMSP2 CP SP VSS VSS sg13_hv_nmos w=12u l=0.45u

* pull-down comparator
* One finger of the class-AB NMOS drawn at twice its width and length, against 4 Iu. The larger
* replica halves its mismatch, and with less drain-induced barrier lowering it draws about a quarter
* less idle current. At a 3 Iu threshold the old replica came close enough to it at ss_cold that the
* operating point was not found.
XMRN CN GAN VSS VSS sg13_hv_nmos w=2u l=1.2u
XMTN1 CN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMTN2 CN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMTN3 CN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMTN4 CN PB VDD VDD sg13_hv_pmos w=2u l=4u

* pull-down driver, 1:4 then 1:15 into the boost
XMDN CN CN VDD VDD sg13_hv_pmos w=10u l=0.4u
XMGN GBN CN VDD VDD sg13_hv_pmos w=40u l=0.4u
XMHN GBN GBN VSS VSS sg13_hv_nmos w=8u l=0.45u

* pull-down slope lead
XCDN SN COL cap_cmim w=25.8u l=25.8u
XMSN1 SN SN VDD VDD sg13_hv_pmos w=3u l=0.4u
XMON1 SN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMON2 SN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMON3 SN PB VDD VDD sg13_hv_pmos w=2u l=4u
XMSN2 CN SN VDD VDD sg13_hv_pmos w=36u l=0.4u

* refractory hold
* While one boost runs, it pulls the other comparator's hold node low, and Iu recharges
* it over about 0.55 us (1.4 us in economy mode). The opposite boost stays off meanwhile,
* and the class-AB loop takes back the overshoot, which on a grey-level step is far larger
* into 100 pF than into 1 nF. A small step into 100 pF can still fire the opposite boost
* once before the column settles.
* XMQP must empty HN within the 30 ns burst of a small step into 100 pF, whose overshoot
* takes about 0.25 us to come back; at 4 um it left HN at 0.5 V and the hold too short.
XMQP HN CP VSS VSS sg13_hv_nmos w=8u l=0.45u
XMUP HN PB VDD VDD sg13_hv_pmos w=2u l=4u
XCHN HN VSS cap_cmim w=12u l=12u
XMIN CN HN VDD VDD sg13_hv_pmos w=4u l=0.4u
XMQN HP CN VDD VDD sg13_hv_pmos w=10u l=0.4u
XMUN HP NB VSS VSS sg13_hv_nmos w=2u l=8u
XCHP HP VSS cap_cmim w=12u l=12u
XMIP CP HP VSS VSS sg13_hv_nmos w=2u l=0.45u

* hold-off without bias
* With no reference current the sinks on HOLD stop, the long pull-up (0.23 uA) takes it
* high, and both boosts and the class-AB pair are held off.
XMHK1 HOLD VSS HKM VDD sg13_hv_pmos w=0.15u l=40u
XMHK2 HKM VSS VDD VDD sg13_hv_pmos w=0.15u l=40u
XMHS1 HOLD NB VSS VSS sg13_hv_nmos w=2u l=8u
XMHS2 HOLD NB VSS VSS sg13_hv_nmos w=2u l=8u
XMHS3 HOLD NB VSS VSS sg13_hv_nmos w=2u l=8u
XMHI1 HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMHI2 HOLDB HOLD VDD VDD sg13_hv_pmos w=1u l=0.4u
XMXP CP HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u
XMXN CN HOLDB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMXB GAN HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMXA GAP HOLDB VDD VDD sg13_hv_pmos w=0.5u l=0.4u
.ends pb_comp
