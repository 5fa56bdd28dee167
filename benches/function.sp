punbuf function: four DUTs follow a stepped DAC voltage
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4
* A 10 Tohm shunt on every node, under a picoampere each, lets the operating point converge
* on the extracted buffer at ss_cold, where it otherwise came from ngspice's transient fallback.
.option rshunt=1e13

.param fast_window=5u eco_window=12u edge=10n
.param low=0.2 high={vdd-0.2} mid={vdd/2} nudge={vdd/2+10m}
.csparam fast_window={fast_window} eco_window={eco_window}

* fast mode into 1 nF
Vdd_f1n vdd_f1n 0 {vdd}
Vrs_f1n vrs_f1n 0 {vdd}
Iref_f1n vrs_f1n iref_f1n 1u
Vmode_f1n mode_src_f1n 0 {vdd}
Rmode_f1n mode_src_f1n mode_f1n 10k
Vdac_f1n dac_f1n 0 PWL(0 {low} {fast_window} {low} {fast_window+edge} {high}
+ {2*fast_window} {high} {2*fast_window+edge} {mid} {3*fast_window} {mid} {3*fast_window+edge} {low}
+ {4*fast_window} {low} {4*fast_window+edge} {nudge})
Rdac_f1n dac_f1n inp_f1n 10k
Xfast_1n vdd_f1n 0 iref_f1n mode_f1n inp_f1n out_f1n out_f1n col_f1n punbuf
Cload_f1n col_f1n 0 1n

* fast mode into 100 pF
Vdd_f100p vdd_f100p 0 {vdd}
Vrs_f100p vrs_f100p 0 {vdd}
Iref_f100p vrs_f100p iref_f100p 1u
Vmode_f100p mode_src_f100p 0 {vdd}
Rmode_f100p mode_src_f100p mode_f100p 10k
Vdac_f100p dac_f100p 0 PWL(0 {low} {fast_window} {low} {fast_window+edge} {high}
+ {2*fast_window} {high} {2*fast_window+edge} {mid} {3*fast_window} {mid} {3*fast_window+edge} {low}
+ {4*fast_window} {low} {4*fast_window+edge} {nudge})
Rdac_f100p dac_f100p inp_f100p 10k
Xfast_100p vdd_f100p 0 iref_f100p mode_f100p inp_f100p out_f100p out_f100p col_f100p punbuf
Cload_f100p col_f100p 0 100p

* economy mode into 1 nF
Vdd_e1n vdd_e1n 0 {vdd}
Vrs_e1n vrs_e1n 0 {vdd}
Iref_e1n vrs_e1n iref_e1n 1u
Vmode_e1n mode_src_e1n 0 0
Rmode_e1n mode_src_e1n mode_e1n 10k
Vdac_e1n dac_e1n 0 PWL(0 {low} {eco_window} {low} {eco_window+edge} {high}
+ {2*eco_window} {high} {2*eco_window+edge} {mid} {3*eco_window} {mid} {3*eco_window+edge} {low}
+ {4*eco_window} {low} {4*eco_window+edge} {nudge})
Rdac_e1n dac_e1n inp_e1n 10k
Xeco_1n vdd_e1n 0 iref_e1n mode_e1n inp_e1n out_e1n out_e1n col_e1n punbuf
Cload_e1n col_e1n 0 1n

* economy mode into 100 pF
Vdd_e100p vdd_e100p 0 {vdd}
Vrs_e100p vrs_e100p 0 {vdd}
Iref_e100p vrs_e100p iref_e100p 1u
Vmode_e100p mode_src_e100p 0 0
Rmode_e100p mode_src_e100p mode_e100p 10k
Vdac_e100p dac_e100p 0 PWL(0 {low} {eco_window} {low} {eco_window+edge} {high}
+ {2*eco_window} {high} {2*eco_window+edge} {mid} {3*eco_window} {mid} {3*eco_window+edge} {low}
+ {4*eco_window} {low} {4*eco_window+edge} {nudge})
Rdac_e100p dac_e100p inp_e100p 10k
Xeco_100p vdd_e100p 0 iref_e100p mode_e100p inp_e100p out_e100p out_e100p col_e100p punbuf
Cload_e100p col_e100p 0 100p

.save v(col_f1n) v(dac_f1n) v(col_f100p) v(dac_f100p) v(col_e1n) v(dac_e1n) v(col_e100p) v(dac_e100p)
.tran 2n {5*eco_window} 0 5n

.control
run

* column error at the last instant of each window, before the next edge
foreach dut f1n f100p
  let gap = 1e3 * abs(v(col_$dut) - v(dac_$dut))
  let window = 1
  while window <= 5
    let instant = window * fast_window - 10n
    meas tran err find gap at=$&instant
    let window = window + 1
  end
end
foreach dut e1n e100p
  let gap = 1e3 * abs(v(col_$dut) - v(dac_$dut))
  let window = 1
  while window <= 5
    let instant = window * eco_window - 10n
    meas tran err find gap at=$&instant
    let window = window + 1
  end
end
.endc
.end
