* body of settle_fast and settle_eco, after their window and MODE level
.csparam window={window} edge={edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrs vrs 0 {vdd}
Iref vrs iref 1u
Vmode mode_src 0 {mode_level}
Rmode mode_src mode 10k
Vdac dac 0 PWL(0 {low} {window} {low} {window+edge} {high} {2*window} {high} {2*window+edge} {low})
Rdac dac inp 10k
Xdut vdd vss iref mode inp out out col punbuf
Vcol col col_load 0
Cload col_load 0 1n

.save v(col) v(dac) i(Vdd) i(Vss) i(Vcol)
.tran 2n {3*window} 0 5n

.control
run

* datasheet waveform
wrdata settle_wave.txt v(col) v(dac)

* column current for the burst count of the post script
set wr_singlescale
wrdata bursts_1n.txt v(dac) i(Vcol)
unset wr_singlescale

* Supply sources report current flowing into their plus node, so VDD's drawn current is -i(Vdd)
* and VSS's sunk current is +i(Vss).
let draw = -i(Vdd)
let sink = i(Vss)

* rising step
let start = window
let middle = start + edge / 2
let stop = 2 * window - 10n
let quiet = start - 2u
meas tran final_rise find v(col) at=$&stop
let deviation = abs(v(col) - final_rise)
meas tran settled_rise when deviation=3m cross=last from=$&start to=$&stop
meas tran peak_rise max v(col) from=$&start to=$&stop
let t_rise = 1e6 * (settled_rise - middle)
let overshoot_rise = 1e3 * (peak_rise - final_rise)

* rising release
* The boost is inside the cell, so it is seen in the supply current. A boost that never lifts
* the current 50 uA above idle finds no crossing, and the failed measure voids the run.
meas tran idle_draw_rise avg draw from=$&quiet to=$&start
let threshold = idle_draw_rise + 50u
meas tran released_rise when draw=$&threshold fall=last from=$&start to=$&stop
meas tran column_rise find v(col) at=$&released_rise
let release_rise = 1e3 * (final_rise - column_rise)

* falling step
let start = 2 * window
let middle = start + edge / 2
let stop = 3 * window - 10n
let quiet = start - 2u
meas tran final_fall find v(col) at=$&stop
let deviation = abs(v(col) - final_fall)
meas tran settled_fall when deviation=3m cross=last from=$&start to=$&stop
meas tran dip_fall min v(col) from=$&start to=$&stop
let t_fall = 1e6 * (settled_fall - middle)
let overshoot_fall = 1e3 * (final_fall - dip_fall)

* falling release
meas tran idle_sink_fall avg sink from=$&quiet to=$&start
let threshold = idle_sink_fall + 50u
meas tran released_fall when sink=$&threshold fall=last from=$&start to=$&stop
meas tran column_fall find v(col) at=$&released_fall
let release_fall = 1e3 * (column_fall - final_fall)

let overshoot = overshoot_rise
if overshoot_fall > overshoot
  let overshoot = overshoot_fall
end

print t_rise
print t_fall
print overshoot_rise
print overshoot_fall
print overshoot
print release_rise
print release_fall
.endc
