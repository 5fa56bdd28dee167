punbuf loop: loop gain broken at INN, three input levels
.include $ROOT/ip/punbuf.spice

* defaults for a plain run, overridden by the row's cload and fast
.param cload=100p fast=1

.param lvl_low=0.2 lvl_mid={vdd/2} lvl_high={vdd-0.2}

* loop break
* 1 GH closes the loop at DC and opens it at every measured frequency, and the 1 F capacitor
* drives INN from the test source, so the loop gain is -V(OUT)/V(INN).

* DUT at 0.2 V
Vdd_l vdd_l 0 {vdd}
Vrs_l vrs_l 0 {vdd}
Iref_l vrs_l iref_l 1u
Vmode_l mode_src_l 0 {fast*vdd}
Rmode_l mode_src_l mode_l 10k
Vdac_l dac_l 0 {lvl_low}
Rdac_l dac_l inp_l 10k
Xlow vdd_l 0 iref_l mode_l inp_l inn_l out_l col_l punbuf
Cload_l col_l 0 {cload}
Lbrk_l out_l inn_l 1G
Cbrk_l test_l inn_l 1
Vtest_l test_l 0 DC 0 AC 1

* DUT at VDD/2
Vdd_m vdd_m 0 {vdd}
Vrs_m vrs_m 0 {vdd}
Iref_m vrs_m iref_m 1u
Vmode_m mode_src_m 0 {fast*vdd}
Rmode_m mode_src_m mode_m 10k
Vdac_m dac_m 0 {lvl_mid}
Rdac_m dac_m inp_m 10k
Xmid vdd_m 0 iref_m mode_m inp_m inn_m out_m col_m punbuf
Cload_m col_m 0 {cload}
Lbrk_m out_m inn_m 1G
Cbrk_m test_m inn_m 1
Vtest_m test_m 0 DC 0 AC 1

* DUT at VDD-0.2 V
Vdd_h vdd_h 0 {vdd}
Vrs_h vrs_h 0 {vdd}
Iref_h vrs_h iref_h 1u
Vmode_h mode_src_h 0 {fast*vdd}
Rmode_h mode_src_h mode_h 10k
Vdac_h dac_h 0 {lvl_high}
Rdac_h dac_h inp_h 10k
Xhigh vdd_h 0 iref_h mode_h inp_h inn_h out_h col_h punbuf
Cload_h col_h 0 {cload}
Lbrk_h out_h inn_h 1G
Cbrk_h test_h inn_h 1
Vtest_h test_h 0 DC 0 AC 1

.save v(out_l) v(inn_l) v(out_m) v(inn_m) v(out_h) v(inn_h)
* At ss_cold the extracted netlist's operating point is missed by gmin and source stepping,
* and the transient fallback lands with the column at VDD. A 10 Tohm shunt on every node,
* three decades above the highest node resistance here, lets Newton find it.
.option rshunt=1e13
.ac dec 50 10 1G

.control
run

* Each DUT's loop gain goes to its own file as frequency, real and imaginary parts; the post
* script benches/loop_pm.py finds the last 0 dB crossing and prints pm (deg) and ugf_mhz.
set wr_singlescale
unset wr_vecnames
let gain_l = -v(out_l) / v(inn_l)
let gain_m = -v(out_m) / v(inn_m)
let gain_h = -v(out_h) / v(inn_h)
wrdata loop_low.txt real(gain_l) imag(gain_l)
wrdata loop_mid.txt real(gain_m) imag(gain_m)
wrdata loop_high.txt real(gain_h) imag(gain_h)
.endc
.end
