punbuf idle: quiescent supply current at five input levels, both modes
.include $ROOT/ip/punbuf.spice
* A 10 Tohm shunt on every node, under a picoampere each, lets the operating point converge
* on the extracted buffer at ss_cold, where it otherwise came from ngspice's transient fallback.
.option rshunt=1e13

.param lvl1=0.15 lvl2=0.6 lvl3={vdd/2} lvl4={vdd-0.6} lvl5={vdd-0.15}

* fast mode DUT
Vdd_f vdd_f 0 {vdd}
Vrs_f vrs_f 0 {vdd}
Iref_f vrs_f iref_f 1u
Vmode_f mode_src_f 0 {vdd}
Rmode_f mode_src_f mode_f 10k
Vdac_f dac_f 0 PWL(0 {lvl1} 30u {lvl1} 30.01u {lvl2} 60u {lvl2} 60.01u {lvl3}
+ 90u {lvl3} 90.01u {lvl4} 120u {lvl4} 120.01u {lvl5})
Rdac_f dac_f inp_f 10k
Xfast vdd_f 0 iref_f mode_f inp_f out_f out_f col_f punbuf
Cload_f col_f 0 1n

* economy mode DUT
Vdd_e vdd_e 0 {vdd}
Vrs_e vrs_e 0 {vdd}
Iref_e vrs_e iref_e 1u
Vmode_e mode_src_e 0 0
Rmode_e mode_src_e mode_e 10k
Vdac_e dac_e 0 PWL(0 {lvl1} 30u {lvl1} 30.01u {lvl2} 60u {lvl2} 60.01u {lvl3}
+ 90u {lvl3} 90.01u {lvl4} 120u {lvl4} 120.01u {lvl5})
Rdac_e dac_e inp_e 10k
Xeco vdd_e 0 iref_e mode_e inp_e out_e out_e col_e punbuf
Cload_e col_e 0 1n

.save i(Vdd_f) i(Vdd_e)
* The levels are quiet for most of their 30 us, so the step is held to 200 ns and not 20 ns.
.tran 20n 150u 0 200n

.control
run

* Supply sources report current flowing into their plus node, so the drawn current is negative.
let level = 0
while level < 5
  let start = level * 30u + 15u
  let stop = level * 30u + 30u
  meas tran supply_fast avg i(Vdd_f) from=$&start to=$&stop
  meas tran supply_eco avg i(Vdd_e) from=$&start to=$&stop
  let iq_fast = -1e6 * supply_fast
  let iq_eco = -1e6 * supply_eco
  print iq_fast
  print iq_eco
  let level = level + 1
end
.endc
.end
