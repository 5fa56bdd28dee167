punbuf settle_fast: full-swing rise and fall into 1 nF, fast mode
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4

.param window=8u edge=10n low=0.2 high={vdd-0.2}
.csparam window={window} edge={edge}

Vdd vdd 0 {vdd}
Vrs vrs 0 {vdd}
Iref vrs iref 1u
Vmode mode_src 0 {vdd}
Rmode mode_src mode 10k
Vdac dac 0 PWL(0 {low} {window} {low} {window+edge} {high} {2*window} {high} {2*window+edge} {low})
Rdac dac inp 10k
Xdut vdd 0 iref mode inp out out col punbuf
Cload col 0 1n

.save v(col) v(out)
.tran 2n {3*window} 0 5n

.control
run

let drive = v(out) - v(col)

* rising step
let start = window
let middle = start + edge / 2
let stop = 2 * window - 10n
meas tran final_rise find v(col) at=$&stop
let deviation = abs(v(col) - final_rise)
meas tran settled_rise when deviation=3m cross=last from=$&start to=$&stop
meas tran peak_rise max v(col) from=$&start to=$&stop
* The boost devices are inside the cell, so the release is taken as the last entry into 10 mV
* of the final value. OUT minus COL there is the class-AB current times Rc.
meas tran released_rise when deviation=10m cross=last from=$&start to=$&stop
meas tran drive_rise find drive at=$&released_rise
let t_rise = 1e6 * (settled_rise - middle)
let overshoot_rise = 1e3 * (peak_rise - final_rise)
let release_rise = 1e3 * drive_rise

* falling step
let start = 2 * window
let middle = start + edge / 2
let stop = 3 * window - 10n
meas tran final_fall find v(col) at=$&stop
let deviation = abs(v(col) - final_fall)
meas tran settled_fall when deviation=3m cross=last from=$&start to=$&stop
meas tran dip_fall min v(col) from=$&start to=$&stop
meas tran released_fall when deviation=10m cross=last from=$&start to=$&stop
meas tran drive_fall find drive at=$&released_fall
let t_fall = 1e6 * (settled_fall - middle)
let overshoot_fall = 1e3 * (final_fall - dip_fall)
let release_fall = 1e3 * drive_fall

print t_rise
print t_fall
print overshoot_rise
print overshoot_fall
print release_rise
print release_fall
.endc
.end
