punbuf hold_entry: reference removed with the supply up, column move and supply current, both modes
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4
.option rshunt=1e13

* The reference falls from 1 uA to 0 over a microsecond once the column has settled.
* The input sits 0.2 V below VDD, where the probe runs moved the column most.
.param lvl={vdd-0.2} off=10u
.csparam off={off}

* fast mode DUT
Vdd_f vdd_f 0 {vdd}
Vrs_f vrs_f 0 {vdd}
Iref_f vrs_f iref_f PWL(0 1u {off} 1u {off+1u} 0)
Vmode_f mode_src_f 0 {vdd}
Rmode_f mode_src_f mode_f 10k
Vdac_f dac_f 0 {lvl}
Rdac_f dac_f inp_f 10k
Xfast vdd_f 0 iref_f mode_f inp_f out_f out_f col_f punbuf
Cload_f col_f 0 1n

* economy mode DUT
Vdd_e vdd_e 0 {vdd}
Vrs_e vrs_e 0 {vdd}
Iref_e vrs_e iref_e PWL(0 1u {off} 1u {off+1u} 0)
Vmode_e mode_src_e 0 0
Rmode_e mode_src_e mode_e 10k
Vdac_e dac_e 0 {lvl}
Rdac_e dac_e inp_e 10k
Xeco vdd_e 0 iref_e mode_e inp_e out_e out_e col_e punbuf
Cload_e col_e 0 1n

.save v(col_f) v(col_e) i(Vdd_f) i(Vdd_e)
.tran 20n 100u

.control
run

* The column's move is its largest distance, in mV, from where it stood when the reference
* began to fall. The supply current is averaged over the last microsecond, and its sign is
* turned, since supply sources report current into their plus node.
let stop = 100e-6
let last = 99e-6
meas tran start_fast find v(col_f) at=$&off
meas tran high_fast max v(col_f) from=$&off to=$&stop
meas tran low_fast min v(col_f) from=$&off to=$&stop
meas tran start_eco find v(col_e) at=$&off
meas tran high_eco max v(col_e) from=$&off to=$&stop
meas tran low_eco min v(col_e) from=$&off to=$&stop
meas tran supply_fast avg i(Vdd_f) from=$&last to=$&stop
meas tran supply_eco avg i(Vdd_e) from=$&last to=$&stop

* Each figure is printed for the fast DUT, then for the economy DUT.
let col_move = 1e3 * (high_fast - start_fast)
if low_fast < start_fast - (high_fast - start_fast)
  let col_move = 1e3 * (start_fast - low_fast)
end
let iq_entry = -1e6 * supply_fast
print col_move
print iq_entry
let col_move = 1e3 * (high_eco - start_eco)
if low_eco < start_eco - (high_eco - start_eco)
  let col_move = 1e3 * (start_eco - low_eco)
end
let iq_entry = -1e6 * supply_eco
print col_move
print iq_entry
.endc
.end
