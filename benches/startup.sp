punbuf startup: supply ramp, and a reference current that arrives late
.include $ROOT/ip/punbuf.spice

* The DAC is a resistor string on the same supply, so its output ramps with VDD to VDD/2.
.param tramp=10u tiref=30u tstop=80u
.csparam tramp={tramp} tiref={tiref}

* fast mode DUT
Vdd_f vdd_f 0 PWL(0 0 {tramp} {vdd})
Vrs_f vrs_f 0 {vdd}
Iref_f vrs_f iref_f 1u
Vmode_f mode_src_f 0 PWL(0 0 {tramp} {vdd})
Rmode_f mode_src_f mode_f 10k
Vdac_f dac_f 0 PWL(0 0 {tramp} {vdd/2})
Rdac_f dac_f inp_f 10k
Xfast vdd_f 0 iref_f mode_f inp_f out_f out_f col_f punbuf
Cload_f col_f 0 1n

* economy mode DUT
Vdd_e vdd_e 0 PWL(0 0 {tramp} {vdd})
Vrs_e vrs_e 0 {vdd}
Iref_e vrs_e iref_e 1u
Vmode_e mode_src_e 0 0
Rmode_e mode_src_e mode_e 10k
Vdac_e dac_e 0 PWL(0 0 {tramp} {vdd/2})
Rdac_e dac_e inp_e 10k
Xeco vdd_e 0 iref_e mode_e inp_e out_e out_e col_e punbuf
Cload_e col_e 0 1n

* fast mode DUT with a late reference
Vdd_l vdd_l 0 PWL(0 0 {tramp} {vdd})
Vrs_l vrs_l 0 {vdd}
Iref_l vrs_l iref_l PWL(0 0 {tiref} 0 {tiref+10n} 1u)
Vmode_l mode_src_l 0 PWL(0 0 {tramp} {vdd})
Rmode_l mode_src_l mode_l 10k
Vdac_l dac_l 0 PWL(0 0 {tramp} {vdd/2})
Rdac_l dac_l inp_l 10k
Xlate vdd_l 0 iref_l mode_l inp_l out_l out_l col_l punbuf
Cload_l col_l 0 1n

.save v(col_f) v(inp_f) v(col_e) v(inp_e) v(col_l) v(inp_l)
.tran 20n {tstop}

.control
run

let err_f = abs(v(col_f) - v(inp_f))
let err_e = abs(v(col_e) - v(inp_e))
let err_l = abs(v(col_l) - v(inp_l))
let last = length(time) - 1

* last exit from the 3 mV band
meas tran exit_fast when err_f=3m cross=last
meas tran exit_eco when err_e=3m cross=last
meas tran exit_late when err_l=3m cross=last

* error at the end of the run
let end_fast = err_f[last]
let end_eco = err_e[last]
let end_late = err_l[last]

* A column still outside the band at the end gets a measure that can't succeed, so the run
* fails instead of reporting its last entry into the band.
if end_fast >= 3m
  meas tran unsettled_fast when err_f=-1
  let exit_fast = unsettled_fast
end
if end_eco >= 3m
  meas tran unsettled_eco when err_e=-1
  let exit_eco = unsettled_eco
end
if end_late >= 3m
  meas tran unsettled_late when err_l=-1
  let exit_late = unsettled_late
end

let t_start = 1e6 * (exit_fast - tramp)
print t_start
let t_start = 1e6 * (exit_eco - tramp)
print t_start
let t_start = 1e6 * (exit_late - tiref)
print t_start
.endc
.end
