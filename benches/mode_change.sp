punbuf mode_change: MODE switched while idle and in the middle of a full-swing slew
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4
* A 10 Tohm shunt on every node, under a picoampere each, lets the operating point converge
* on the extracted buffer at ss_cold, where it otherwise came from ngspice's transient fallback.
.option rshunt=1e13

.param first=10u second=30u tstop=50u edge=10n lag=300n
.param low=0.2 high={vdd-0.2} mid={vdd/2}
.csparam first={first} second={second} tstop={tstop} edge={edge} lag={lag} mid={mid}

* Idle at VDD/2, fast to economy at the first instant and back at the second.
Vdd_i vdd_i 0 {vdd}
Vrs_i vrs_i 0 {vdd}
Iref_i vrs_i iref_i 1u
Vmode_i mode_src_i 0 PWL(0 {vdd} {first} {vdd} {first+edge} 0 {second} 0 {second+edge} {vdd})
Rmode_i mode_src_i mode_i 10k
Vdac_i dac_i 0 {mid}
Rdac_i dac_i inp_i 10k
Xidle vdd_i 0 iref_i mode_i inp_i out_i out_i col_i punbuf
Cload_i col_i 0 1n

* The MODE edge comes a lag after the DAC edge, about halfway through the slew at tt.
* Starts fast: rise into economy, then fall into fast.
Vdd_f vdd_f 0 {vdd}
Vrs_f vrs_f 0 {vdd}
Iref_f vrs_f iref_f 1u
Vmode_f mode_src_f 0 PWL(0 {vdd} {first+lag} {vdd} {first+lag+edge} 0 {second+lag} 0 {second+lag+edge} {vdd})
Rmode_f mode_src_f mode_f 10k
Vdac_f dac_f 0 PWL(0 {low} {first} {low} {first+edge} {high} {second} {high} {second+edge} {low})
Rdac_f dac_f inp_f 10k
Xfast vdd_f 0 iref_f mode_f inp_f out_f out_f col_f punbuf
Cload_f col_f 0 1n

* Starts economy: rise into fast, then fall into economy.
Vdd_e vdd_e 0 {vdd}
Vrs_e vrs_e 0 {vdd}
Iref_e vrs_e iref_e 1u
Vmode_e mode_src_e 0 PWL(0 0 {first+lag} 0 {first+lag+edge} {vdd} {second+lag} {vdd} {second+lag+edge} 0)
Rmode_e mode_src_e mode_e 10k
Vdac_e dac_e 0 PWL(0 {low} {first} {low} {first+edge} {high} {second} {high} {second+edge} {low})
Rdac_e dac_e inp_e 10k
Xeco vdd_e 0 iref_e mode_e inp_e out_e out_e col_e punbuf
Cload_e col_e 0 1n

.save v(col_i) v(col_f) v(col_e)
.tran 2n {tstop} 0 5n

.control
run

* glitch while idle, after each switch
let gap = 1e3 * abs(v(col_i) - mid)
meas tran glitch max gap from=$&first to=$&second
meas tran glitch max gap from=$&second to=$&tstop

* The final value is read at the last time point of the window, so that a column still
* swinging there gives an exit at the end instead of a measure that finds nothing.
let index = vector(length(time))

* settling limit of the mode each step ends in
compose limits_f values 6u 2.5u
compose limits_e values 2.5u 6u

foreach dut f e
  let limits = limits_$dut
  let step = 1
  while step <= 2
    let start = first
    let stop = second - 10n
    if step = 2
      let start = second
      let stop = tstop - 10n
    end

    * The later of the two 50 % points starts the clock.
    let later = start + edge / 2
    let switched = start + lag + edge / 2
    if switched > later
      let later = switched
    end

    let last = vecmax(index * (time le stop))
    let final = v(col_$dut)[last]
    let deviation = abs(v(col_$dut) - final)
    meas tran settled when deviation=3m cross=last from=$&start to=$&stop
    let limit = limits[step - 1]
    let settle_pct = 100 * (settled - later) / limit

    * how far the slew had gone when MODE switched
    meas tran before find v(col_$dut) at=$&start
    meas tran at_switch find v(col_$dut) at=$&switched
    let switch_progress = 100 * (at_switch - before) / (final - before)

    print settle_pct
    print switch_progress
    let step = step + 1
  end
end
.endc
.end
