punbuf hold_off: supply current with no reference current, three input levels, both modes
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4
* With no reference the nodes of the bias carry nanoamperes, and the operating point
* needs a path to ground at each node to converge. 1e13 ohm draws under a picoampere.
.option rshunt=1e13
* Even so, at tt and ss_cold the operating point comes from ngspice's transient fallback.
* HOLD is then at VDD, so both boosts and the class-AB pair are off, and the bias nodes relax
* on their leakage for tens of microseconds. The first level dwells 30 us before the first
* step, and the bench prints HOLD at 1 us and how far the supply current moves between the
* first and the second half of that dwell. The row takes the largest level, so it bounds the
* quiescent current from above while the nodes still relax.

.param lvl1={vdd/2} lvl2=0.2 lvl3={vdd-0.2} dwell=30u
.csparam dwell={dwell}

* The reference is a 0 A source, so IREF floats on its own diode as with an open pin.

* fast mode DUT
Vdd_f vdd_f 0 {vdd}
Vrs_f vrs_f 0 {vdd}
Iref_f vrs_f iref_f 0
Vmode_f mode_src_f 0 {vdd}
Rmode_f mode_src_f mode_f 10k
Vdac_f dac_f 0 PWL(0 {lvl1} {dwell} {lvl1} {dwell+10n} {lvl2} {2*dwell} {lvl2} {2*dwell+10n} {lvl3})
Rdac_f dac_f inp_f 10k
Xfast vdd_f 0 iref_f mode_f inp_f out_f out_f col_f punbuf
Cload_f col_f 0 1n

* economy mode DUT
Vdd_e vdd_e 0 {vdd}
Vrs_e vrs_e 0 {vdd}
Iref_e vrs_e iref_e 0
Vmode_e mode_src_e 0 0
Rmode_e mode_src_e mode_e 10k
Vdac_e dac_e 0 PWL(0 {lvl1} {dwell} {lvl1} {dwell+10n} {lvl2} {2*dwell} {lvl2} {2*dwell+10n} {lvl3})
Rdac_e dac_e inp_e 10k
Xeco vdd_e 0 iref_e mode_e inp_e out_e out_e col_e punbuf
Cload_e col_e 0 1n

.save i(Vdd_f) i(Vdd_e) v(xfast.hold) v(xeco.hold)
* The levels are quiet, so the step is held to 200 ns and not 20 ns.
.tran 20n {3*dwell} 0 200n

.control
run

* Supply sources report current flowing into their plus node, so the drawn current is negative.
let early = dwell / 6
let middle = dwell / 2
meas tran hold_fast find v(xfast.hold) at=1u
meas tran hold_eco find v(xeco.hold) at=1u
meas tran first_fast avg i(Vdd_f) from=$&early to=$&middle
meas tran second_fast avg i(Vdd_f) from=$&middle to=$&dwell
meas tran first_eco avg i(Vdd_e) from=$&early to=$&middle
meas tran second_eco avg i(Vdd_e) from=$&middle to=$&dwell
let hold_level = hold_fast
print hold_level
let hold_level = hold_eco
print hold_level
let hold_drift = 1e9 * abs(second_fast - first_fast)
print hold_drift
let hold_drift = 1e9 * abs(second_eco - first_eco)
print hold_drift

* Each level is averaged over the second half of its dwell.
let level = 0
while level < 3
  let start = (level + 0.5) * dwell
  let stop = (level + 1) * dwell
  meas tran supply_fast avg i(Vdd_f) from=$&start to=$&stop
  meas tran supply_eco avg i(Vdd_e) from=$&start to=$&stop
  let iq_hold = -1e6 * supply_fast
  print iq_hold
  let iq_hold = -1e6 * supply_eco
  print iq_hold
  let level = level + 1
end
.endc
.end
