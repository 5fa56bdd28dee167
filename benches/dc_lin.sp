punbuf DC linearity, fast and economy mode, input 0.15 V to VDD-0.15 V
.include $ROOT/ip/punbuf.spice
* A 10 Tohm shunt on every node, under a picoampere each, lets the operating point converge
* on the extracted buffer at ss_cold, where it otherwise came from ngspice's transient fallback.
.option rshunt=1e13

* sweep end, read by the control block
.csparam vend={vdd-0.15}

* fast mode
Vdd_fast vdd_fast 0 {vdd}
Vrs_fast vrs_fast 0 {vdd}
Iref_fast vrs_fast iref_fast 1u
Vmode_fast mode_src_fast 0 {vdd}
Rmode_fast mode_src_fast mode_fast 10k
Vin_fast dac_fast 0 {vdd/2}
Rdac_fast dac_fast inp_fast 10k
Xfast vdd_fast 0 iref_fast mode_fast inp_fast out_fast out_fast col_fast punbuf
Cload_fast col_fast 0 1n

* economy mode
Vdd_eco vdd_eco 0 {vdd}
Vrs_eco vrs_eco 0 {vdd}
Iref_eco vrs_eco iref_eco 1u
Vmode_eco mode_src_eco 0 0
Rmode_eco mode_src_eco mode_eco 10k
Vin_eco dac_eco 0 {vdd/2}
Rdac_eco dac_eco inp_eco 10k
Xeco vdd_eco 0 iref_eco mode_eco inp_eco out_eco out_eco col_eco punbuf
Cload_eco col_eco 0 1n

.save v(col_fast) v(col_eco)

* One sweep a mode, so that the first column of each file is that mode's own input source.
* The 10 kohm resistor carries no DC current, so the source value is V(INP).
.control
* plain x y pairs, no header
unset wr_singlescale
unset wr_vecnames

dc Vin_fast 0.15 $&vend 0.01
wrdata dc_lin_fast.txt v(col_fast)

dc Vin_eco 0.15 $&vend 0.01
wrdata dc_lin_eco.txt v(col_eco)
.endc

.end
