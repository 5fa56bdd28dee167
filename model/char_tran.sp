punbuf model characterisation: idle, small, grey-level, large, hold and full-swing steps of one column
* characterise.py adds window, hold, fast, steps, cload and stop in a .param line after the title.
.param edge=10n small=2m grey=40m short=0.5 notch=150m
.param mid={vdd/2} lo_mid=0.5 hi_mid={vdd-0.5} top={vdd-0.2} bottom=0.2
.param w={window}

* Windows of a 1 nF column: VDD/2 held (idle current), a small step up and back down
* (linear settling, and the loop's response on each side), a grey-level step up and down
* (the boost's lag), a large rise and fall 0.5 V short of each rail (slew, slope lead,
* release), then a short slew up and one down with the target moved back by the notch soon
* after the release (refractory hold, and the burst that follows it). The short slews
* release early even with a weak boost. The fast column then takes the full-swing rise and
* fall that the model is compared on; no parameter comes from those two windows.
* A 100 pF column runs with steps=0, which flattens the small and grey-level steps, and
* stops after the large fall. Each run stops at the end of its last measured window.

Vdd vdd 0 {vdd}
Vrs vrs 0 {vdd}
Iref vrs iref 1u
Vmode mode 0 {fast*vdd}
Vdac dac 0 PWL(0 {mid} {w} {mid} {w+edge} {mid+steps*small} {1.25*w} {mid+steps*small} {1.25*w+edge} {mid}
+ {1.5*w} {mid}
+ {1.5*w+edge} {mid+steps*grey} {1.75*w} {mid+steps*grey} {1.75*w+edge} {mid}
+ {2*w} {mid} {2*w+edge} {lo_mid}
+ {3*w} {lo_mid} {3*w+edge} {hi_mid} {4*w} {hi_mid} {4*w+edge} {lo_mid}
+ {5*w} {lo_mid} {5*w+edge} {hi_mid-short} {5.5*w} {hi_mid-short} {5.5*w+edge} {hi_mid}
+ {5.5*w+hold} {hi_mid} {5.5*w+hold+edge} {hi_mid-notch}
+ {6*w} {hi_mid-notch} {6*w+edge} {lo_mid+short} {6.5*w} {lo_mid+short} {6.5*w+edge} {lo_mid}
+ {6.5*w+hold} {lo_mid} {6.5*w+hold+edge} {lo_mid+notch}
+ {7*w} {lo_mid+notch} {7*w+edge} {bottom} {8*w} {bottom} {8*w+edge} {top}
+ {9*w} {top} {9*w+edge} {bottom})
Rdac dac inp 10k
Xdut vdd 0 iref mode inp out out col punbuf
Cload col 0 {cload}

.save v(inp) v(col) v(out) i(Vdd)
* Keep the 5 ns step of the committed parameters. The few-nanosecond lags follow it: at 2.5 ns
* T_WIND_DOWN_FAST moves by a quarter at tt.
.tran 2n {stop} 0 5n

.control
run
set wr_singlescale
wrdata tran.txt v(inp) v(col) v(out) i(Vdd)
.endc
.end
