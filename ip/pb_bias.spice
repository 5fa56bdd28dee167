* pb_bias: unit current Iu from IREF, mode select, cascode biases
.subckt pb_bias VDD VSS IREF MODE MODEB NB PB NC PC

* reference diode in half units
* Fast mode keeps two halves (Iu = IREF). Economy adds three more, so Iu = IREF/2.5.
XMR1 IREF NB VSS VSS sg13_hv_nmos w=1u l=8u
XMR2 IREF NB VSS VSS sg13_hv_nmos w=1u l=8u
XMR3 ECO NB VSS VSS sg13_hv_nmos w=1u l=8u
XMR4 ECO NB VSS VSS sg13_hv_nmos w=1u l=8u
XMR5 ECO NB VSS VSS sg13_hv_nmos w=1u l=8u
XMS1 IREF MODEB ECO VSS sg13_hv_nmos w=2u l=0.45u
* NB joins IREF through an always-on switch, which carries only gate current
XMJ IREF VDD NB VSS sg13_hv_nmos w=1u l=0.45u

* mode inverter
XMI1 MODEB MODE VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMI2 MODEB MODE VDD VDD sg13_hv_pmos w=1u l=0.4u

* PMOS unit bias, Iu
XMB1 PB NB VSS VSS sg13_hv_nmos w=2u l=8u
XMB2 PB PB VDD VDD sg13_hv_pmos w=2u l=4u

* NMOS cascode bias, Iu/4 into a narrow stack
* The stack is a weak diode, about 2 Vov above threshold, so the mirrors below the cascodes keep 0.4 V.
* Its devices are 0.6 um rather than 0.5 um wide, because at this width the threshold rises, and
* 0.6 um holds NC within 10 mV of the Iu/2 stack of 1 um devices that it replaced. The sources are
* listed as the halves that are drawn, since at 0.5 um the width itself moves their current.
XMC1A NC PB NCS1 VDD sg13_hv_pmos w=0.5u l=4u
XMC1B NC PB NCS1 VDD sg13_hv_pmos w=0.5u l=4u
XMC2A NCS1 PB VDD VDD sg13_hv_pmos w=0.5u l=4u
XMC2B NCS1 PB VDD VDD sg13_hv_pmos w=0.5u l=4u
XMC3 NC NC NCD1 VSS sg13_hv_nmos w=0.6u l=8u
XMC4 NCD1 NC NCD2 VSS sg13_hv_nmos w=0.6u l=8u
XMC5 NCD2 NC NCD3 VSS sg13_hv_nmos w=0.6u l=8u
XMC6 NCD3 NC NCD4 VSS sg13_hv_nmos w=0.6u l=8u
* In economy mode two more devices lift NC by about 90 mV at tt, so the bottom mirror keeps its
* drain-source margin above the 40 mV across its degeneration in pb_input (Z1 at 0.35 V against
* 0.28 V without them). XMKC shorts them in fast mode.
XMC7 NCD4 NC NCD5 VSS sg13_hv_nmos w=0.6u l=8u
XMC8 NCD5 NC VSS VSS sg13_hv_nmos w=0.6u l=8u
XMKC NCD4 MODE VSS VSS sg13_hv_nmos w=1u l=0.45u

* PMOS cascode bias, Iu/4 from a narrow stack
* 0.41 um holds PC within 10 mV of the Iu/2 stack, as above.
XMD1A PC NB PCS1 VSS sg13_hv_nmos w=0.5u l=8u
XMD1B PC NB PCS1 VSS sg13_hv_nmos w=0.5u l=8u
XMD2A PCS1 NB VSS VSS sg13_hv_nmos w=0.5u l=8u
XMD2B PCS1 NB VSS VSS sg13_hv_nmos w=0.5u l=8u
XMD3 PC PC PCD1 VDD sg13_hv_pmos w=0.41u l=4u
XMD4 PCD1 PC PCD2 VDD sg13_hv_pmos w=0.41u l=4u
XMD5 PCD2 PC PCD3 VDD sg13_hv_pmos w=0.41u l=4u
XMD6 PCD3 PC VDD VDD sg13_hv_pmos w=0.41u l=4u
.ends pb_bias
