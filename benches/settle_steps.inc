* body of settle_steps_fast and settle_steps_eco, after their window and MODE level
.param top={vdd-0.2} bottom=0.2 mid={vdd/2} below={vdd/2-50m} above={vdd/2+50m}
.csparam window={window} edge={edge}

* 1 nF column
Vdd_1n vdd_1n 0 {vdd}
Vrs_1n vrs_1n 0 {vdd}
Iref_1n vrs_1n iref_1n 1u
Vmode_1n mode_src_1n 0 {mode_level}
Rmode_1n mode_src_1n mode_1n 10k
Vdac_1n dac_1n 0 PWL(0 {top} {window} {top} {window+edge} {mid}
+ {2*window} {mid} {2*window+edge} {bottom} {3*window} {bottom} {3*window+edge} {mid}
+ {4*window} {mid} {4*window+edge} {top} {5*window} {top} {5*window+edge} {below}
+ {6*window} {below} {6*window+edge} {above} {7*window} {above} {7*window+edge} {below})
Rdac_1n dac_1n inp_1n 10k
X1n vdd_1n 0 iref_1n mode_1n inp_1n out_1n out_1n col_1n punbuf
Vcol_1n col_1n load_1n 0
Cload_1n load_1n 0 1n

* 100 pF column
Vdd_100p vdd_100p 0 {vdd}
Vrs_100p vrs_100p 0 {vdd}
Iref_100p vrs_100p iref_100p 1u
Vmode_100p mode_src_100p 0 {mode_level}
Rmode_100p mode_src_100p mode_100p 10k
Vdac_100p dac_100p 0 PWL(0 {top} {window} {top} {window+edge} {mid}
+ {2*window} {mid} {2*window+edge} {bottom} {3*window} {bottom} {3*window+edge} {mid}
+ {4*window} {mid} {4*window+edge} {top} {5*window} {top} {5*window+edge} {below}
+ {6*window} {below} {6*window+edge} {above} {7*window} {above} {7*window+edge} {below})
Rdac_100p dac_100p inp_100p 10k
X100p vdd_100p 0 iref_100p mode_100p inp_100p out_100p out_100p col_100p punbuf
Vcol_100p col_100p load_100p 0
Cload_100p load_100p 0 100p

.save v(col_1n) v(dac_1n) v(col_100p) v(dac_100p) i(Vcol_1n) i(Vcol_100p)
.tran 2n {8*window} 0 5n

.control
run

* column currents for the burst count of the post script
set wr_singlescale
wrdata bursts_1n.txt v(dac_1n) i(Vcol_1n)
wrdata bursts_100p.txt v(dac_100p) i(Vcol_100p)
unset wr_singlescale

* The first level is held for one window as the starting point, then seven steps follow.
* The window-end value is read at the last time point inside the window, so that a column
* still swinging there gives an exit at the end instead of a measure that finds nothing.
let index = vector(length(time))
foreach dut 1n 100p
  let step = 1
  while step <= 7
    let start = step * window
    let middle = start + edge / 2
    let stop = (step + 1) * window - 10n

    * settling to the window-end value
    let last = vecmax(index * (time le stop))
    let final = v(col_$dut)[last]
    let deviation = abs(v(col_$dut) - final)
    meas tran settled when deviation=3m cross=last from=$&start to=$&stop
    let t_step = 1e6 * (settled - middle)

    * error against the DAC at the window end
    let gap = v(col_$dut) - v(dac_$dut)
    meas tran gap_end find gap at=$&stop
    let end_err = 1e3 * gap_end

    print t_step
    print end_err
    let step = step + 1
  end
end
.endc
