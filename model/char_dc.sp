punbuf model characterisation: full drive against column voltage, and column current against error
* With a boost fault the sweep's operating point can be lost at ss_cold partway down a
* sweep; a shunt of 1e13 ohm on every node, well under a nanoampere, gives the solver a path.
.option rshunt=1e13
.csparam top={vdd-0.05} supply={vdd} centre={vdd/2} low={vdd/2-0.08} high={vdd/2+0.08}

* COL is held by a source, so that its current is what the buffer drives into the column.
Vdd vdd 0 {vdd}
Vrs vrs 0 {vdd}
Iref vrs iref 1u
Vmode mode 0 {vdd}
Vinp inp 0 {vdd}
Vcol col 0 {vdd/2}
Xdut vdd 0 iref mode inp out out col punbuf

.control
set wr_singlescale

* fast mode
alter Vmode dc=$&supply
alter Vinp dc=$&supply
dc Vcol 0.05 $&top 0.05
wrdata up_fast.txt i(Vcol) v(out)
alter Vinp dc=0
dc Vcol 0.05 $&top 0.05
wrdata down_fast.txt i(Vcol) v(out)
alter Vcol dc=$&centre
dc Vinp $&low $&high 0.5m
wrdata error_fast.txt i(Vcol) v(out)

* eco mode
alter Vmode dc=0
alter Vinp dc=$&supply
dc Vcol 0.05 $&top 0.05
wrdata up_eco.txt i(Vcol) v(out)
alter Vinp dc=0
dc Vcol 0.05 $&top 0.05
wrdata down_eco.txt i(Vcol) v(out)
alter Vcol dc=$&centre
dc Vinp $&low $&high 0.5m
wrdata error_eco.txt i(Vcol) v(out)
.endc
.end
