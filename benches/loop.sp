punbuf loop: loop gain broken at INN, near the rails, at mid supply and across the NMOS pair's turn-on
.include $ROOT/ip/punbuf.spice

* defaults for a plain run, overridden by the row's cload and fast
.param cload=100p fast=1
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Vrs vrs 0 {vdd}
Iref vrs iref 1u
Vmode mode_src 0 {fast*vdd}
Rmode mode_src mode 10k
Vdac dac 0 0.2
Rdac dac inp 10k
Xdut vdd 0 iref mode inp inn out col punbuf
Cload col 0 {cload}

* loop break
* 1 GH closes the loop at DC and opens it at every measured frequency, and the 1 F capacitor
* drives INN from the test source, so the loop gain is -V(OUT)/V(INN).
Lbrk out inn 1G
Cbrk test inn 1
Vtest test 0 DC 0 AC 1

.save v(out) v(inn)
* At ss_cold the extracted netlist's operating point is missed by gmin and source stepping,
* and the transient fallback lands with the column at VDD. A 10 Tohm shunt on every node,
* three decades above the highest node resistance here, lets Newton find it.
.option rshunt=1e13

.control
set wr_singlescale
unset wr_vecnames

* One DUT stepped through the levels: twelve DUTs in one circuit took 40 times as long to find
* their joint operating point as one DUT takes at a level. Each level's loop gain goes to its
* own file, and benches/loop_pm.py prints pm (deg) and ugf_mhz for each.
let level_mid = vdd / 2
let level_high = vdd - 0.2
compose levels values 0.2 $&level_mid $&level_high 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40
let index = 0
foreach name low mid high 1000 1050 1100 1150 1200 1250 1300 1350 1400
  setplot const
  let level = levels[index]
  let index = index + 1
  alter vdac dc = $&level
  ac dec 50 10 1G
  let gain = -v(out) / v(inn)
  wrdata loop_{$name}.txt real(gain) imag(gain)
end
.endc
.end
