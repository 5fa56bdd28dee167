punbuf offset: column minus input at three common modes, both modes
.include $ROOT/ip/punbuf.spice

* fast mode DUT
Vdd_f vdd_f 0 {vdd}
Vrs_f vrs_f 0 {vdd}
Iref_f vrs_f iref_f 1u
Vmode_f mode_src_f 0 {vdd}
Rmode_f mode_src_f mode_f 10k
Vdac_f dac_f 0 0.2
Rdac_f dac_f inp_f 10k
Xfast vdd_f 0 iref_f mode_f inp_f out_f out_f col_f punbuf
Cload_f col_f 0 1n

* economy mode DUT
* Its DAC copies the swept one, so a single sweep serves both DUTs.
Vdd_e vdd_e 0 {vdd}
Vrs_e vrs_e 0 {vdd}
Iref_e vrs_e iref_e 1u
Vmode_e mode_src_e 0 0
Rmode_e mode_src_e mode_e 10k
Edac_e dac_e 0 dac_f 0 1
Rdac_e dac_e inp_e 10k
Xeco vdd_e 0 iref_e mode_e inp_e out_e out_e col_e punbuf
Cload_e col_e 0 1n

* 0.2 V to VDD-0.2 V in 20 steps, so VDD/2 is a sweep point
.dc Vdac_f 0.2 {vdd-0.2} {(vdd-0.4)/20}

.control
run

let vos_f = 1e3 * (v(col_f) - v(inp_f))
let vos_e = 1e3 * (v(col_e) - v(inp_e))
let vcm_low = 0.2
let vcm_mid = v(vdd_f)[0] / 2
let vcm_high = v(vdd_f)[0] - 0.2

meas dc vos_fast_low find vos_f at=$&vcm_low
meas dc vos_fast_mid find vos_f at=$&vcm_mid
meas dc vos_fast_high find vos_f at=$&vcm_high
meas dc vos_eco_low find vos_e at=$&vcm_low
meas dc vos_eco_mid find vos_e at=$&vcm_mid
meas dc vos_eco_high find vos_e at=$&vcm_high

* boost gate drive, for the record
* VDD-GBP and GBN are the boost devices' gate-source voltages, near zero when the boost idles off.
let gbp_f = 1e3 * (v(vdd_f) - v(xfast.gbp))
let gbn_f = 1e3 * v(xfast.gbn)
let gbp_e = 1e3 * (v(vdd_e) - v(xeco.gbp))
let gbn_e = 1e3 * v(xeco.gbn)
meas dc gbp_margin_fast_low find gbp_f at=$&vcm_low
meas dc gbp_margin_fast_mid find gbp_f at=$&vcm_mid
meas dc gbp_margin_fast_high find gbp_f at=$&vcm_high
meas dc gbn_margin_fast_low find gbn_f at=$&vcm_low
meas dc gbn_margin_fast_mid find gbn_f at=$&vcm_mid
meas dc gbn_margin_fast_high find gbn_f at=$&vcm_high
meas dc gbp_margin_eco_low find gbp_e at=$&vcm_low
meas dc gbp_margin_eco_mid find gbp_e at=$&vcm_mid
meas dc gbp_margin_eco_high find gbp_e at=$&vcm_high
meas dc gbn_margin_eco_low find gbn_e at=$&vcm_low
meas dc gbn_margin_eco_mid find gbn_e at=$&vcm_mid
meas dc gbn_margin_eco_high find gbn_e at=$&vcm_high
.endc
.end
