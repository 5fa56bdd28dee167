* pb_out: class-AB pair on OUT, boost pair on COL, compensation resistor Rc
.subckt pb_out VDD VSS MODE MODEB GAP GAN GBP GBN OUT COL

* class-AB pair, 3 Iu idle
XMPO OUT GAP VDD VDD sg13_hv_pmos w=8u l=0.6u ng=8
XMNO OUT GAN VSS VSS sg13_hv_nmos w=3u l=0.6u ng=3

* boost pair, 3 mA with COL 0.2 V from a rail at ss_hot
XMPB COL GBP VDD VDD sg13_hv_pmos w=320u l=0.4u ng=32
XMNB COL GBN VSS VSS sg13_hv_nmos w=120u l=0.45u ng=12

* boost fraction on OUT, 1:14.5 of the boost
* Its current runs through Rc, so OUT leads COL by Rc times a fourteenth of the boost, and the
* class-AB loop leaves slew about 100 mV before the column arrives. From there the input stage
* holds OUT, the class-AB device takes the fraction back, and the boost tapers into the target
* instead of running on through the gate recovery. At 1:20 the lead was too short at ff_hot
* (13.5 mV overshoot), and at 1:30 more so.
XMPF OUT GBP VDD VDD sg13_hv_pmos w=22u l=0.4u ng=2
XMNF OUT GBN VSS VSS sg13_hv_nmos w=8u l=0.45u

* Rc: 650 ohm fast segment plus the gate, 950 ohm economy segment
XRF OUT RM VSS rsil w=1u l=92u
XRE RM COL VSS rsil w=1u l=135u
XMGN RM MODE COL VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMGP RM MODEB COL VDD sg13_hv_pmos w=40u l=0.4u ng=4
.ends pb_out
