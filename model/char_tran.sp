punbuf model characterisation: idle, small, grey-level, large, hold and full-swing steps in both modes
.param wf=8u we=12u edge=10n small=2m grey=40m short=0.5 notch=150m hold_fast=0.4u hold_eco=0.8u
.param mid={vdd/2} lo_mid=0.5 hi_mid={vdd-0.5} top={vdd-0.2} bottom=0.2
.csparam wf={wf} we={we} edge={edge}

* Windows of both 1 nF columns: VDD/2 held (idle current), a small step up and back down
* (linear settling, and the loop's response on each side), a grey-level step up and down
* (the boost's lag), a large rise and fall 0.5 V short of each rail (slew, slope lead,
* release), then a short slew up and one down with the target moved back by the notch soon
* after the release (refractory hold, and the burst that follows it). The short slews
* release early even with a weak boost. The fast column then takes the full-swing rise and
* fall that the model is compared on; no parameter comes from those two windows. The 100 pF
* columns take the large steps only.

* fast mode, 1 nF
Vdd_f1 vdd_f1 0 {vdd}
Vrs_f1 vrs_f1 0 {vdd}
Iref_f1 vrs_f1 iref_f1 1u
Vmode_f1 mode_f1 0 {vdd}
Vdac_f1 dac_f1 0 PWL(0 {mid} {wf} {mid} {wf+edge} {mid+small} {1.25*wf} {mid+small} {1.25*wf+edge} {mid}
+ {1.5*wf} {mid}
+ {1.5*wf+edge} {mid+grey} {1.75*wf} {mid+grey} {1.75*wf+edge} {mid}
+ {2*wf} {mid} {2*wf+edge} {lo_mid}
+ {3*wf} {lo_mid} {3*wf+edge} {hi_mid} {4*wf} {hi_mid} {4*wf+edge} {lo_mid}
+ {5*wf} {lo_mid} {5*wf+edge} {hi_mid-short} {5.5*wf} {hi_mid-short} {5.5*wf+edge} {hi_mid}
+ {5.5*wf+hold_fast} {hi_mid} {5.5*wf+hold_fast+edge} {hi_mid-notch}
+ {6*wf} {hi_mid-notch} {6*wf+edge} {lo_mid+short} {6.5*wf} {lo_mid+short} {6.5*wf+edge} {lo_mid}
+ {6.5*wf+hold_fast} {lo_mid} {6.5*wf+hold_fast+edge} {lo_mid+notch}
+ {7*wf} {lo_mid+notch} {7*wf+edge} {bottom} {8*wf} {bottom} {8*wf+edge} {top}
+ {9*wf} {top} {9*wf+edge} {bottom})
Rdac_f1 dac_f1 inp_f1 10k
Xf1 vdd_f1 0 iref_f1 mode_f1 inp_f1 out_f1 out_f1 col_f1 punbuf
Cload_f1 col_f1 0 1n

* fast mode, 100 pF
Vdd_f2 vdd_f2 0 {vdd}
Vrs_f2 vrs_f2 0 {vdd}
Iref_f2 vrs_f2 iref_f2 1u
Vmode_f2 mode_f2 0 {vdd}
Vdac_f2 dac_f2 0 PWL(0 {mid} {2*wf} {mid} {2*wf+edge} {lo_mid}
+ {3*wf} {lo_mid} {3*wf+edge} {hi_mid} {4*wf} {hi_mid} {4*wf+edge} {lo_mid})
Rdac_f2 dac_f2 inp_f2 10k
Xf2 vdd_f2 0 iref_f2 mode_f2 inp_f2 out_f2 out_f2 col_f2 punbuf
Cload_f2 col_f2 0 100p

* economy mode, 1 nF
Vdd_e1 vdd_e1 0 {vdd}
Vrs_e1 vrs_e1 0 {vdd}
Iref_e1 vrs_e1 iref_e1 1u
Vmode_e1 mode_e1 0 0
Vdac_e1 dac_e1 0 PWL(0 {mid} {we} {mid} {we+edge} {mid+small} {1.25*we} {mid+small} {1.25*we+edge} {mid}
+ {1.5*we} {mid}
+ {1.5*we+edge} {mid+grey} {1.75*we} {mid+grey} {1.75*we+edge} {mid}
+ {2*we} {mid} {2*we+edge} {lo_mid}
+ {3*we} {lo_mid} {3*we+edge} {hi_mid} {4*we} {hi_mid} {4*we+edge} {lo_mid}
+ {5*we} {lo_mid} {5*we+edge} {hi_mid-short} {5.5*we} {hi_mid-short} {5.5*we+edge} {hi_mid}
+ {5.5*we+hold_eco} {hi_mid} {5.5*we+hold_eco+edge} {hi_mid-notch}
+ {6*we} {hi_mid-notch} {6*we+edge} {lo_mid+short} {6.5*we} {lo_mid+short} {6.5*we+edge} {lo_mid}
+ {6.5*we+hold_eco} {lo_mid} {6.5*we+hold_eco+edge} {lo_mid+notch})
Rdac_e1 dac_e1 inp_e1 10k
Xe1 vdd_e1 0 iref_e1 mode_e1 inp_e1 out_e1 out_e1 col_e1 punbuf
Cload_e1 col_e1 0 1n

* economy mode, 100 pF
Vdd_e2 vdd_e2 0 {vdd}
Vrs_e2 vrs_e2 0 {vdd}
Iref_e2 vrs_e2 iref_e2 1u
Vmode_e2 mode_e2 0 0
Vdac_e2 dac_e2 0 PWL(0 {mid} {2*we} {mid} {2*we+edge} {lo_mid}
+ {3*we} {lo_mid} {3*we+edge} {hi_mid} {4*we} {hi_mid} {4*we+edge} {lo_mid})
Rdac_e2 dac_e2 inp_e2 10k
Xe2 vdd_e2 0 iref_e2 mode_e2 inp_e2 out_e2 out_e2 col_e2 punbuf
Cload_e2 col_e2 0 100p

.save v(inp_f1) v(col_f1) v(out_f1) i(Vdd_f1)
+ v(inp_f2) v(col_f2) v(out_f2) i(Vdd_f2)
+ v(inp_e1) v(col_e1) v(out_e1) i(Vdd_e1)
+ v(inp_e2) v(col_e2) v(out_e2) i(Vdd_e2)
.tran 2n {max(10*wf, 7*we)} 0 5n

.control
run
set wr_singlescale
wrdata tran_fast_1n.txt v(inp_f1) v(col_f1) v(out_f1) i(Vdd_f1)
wrdata tran_fast_100p.txt v(inp_f2) v(col_f2) v(out_f2) i(Vdd_f2)
wrdata tran_eco_1n.txt v(inp_e1) v(col_e1) v(out_e1) i(Vdd_e1)
wrdata tran_eco_100p.txt v(inp_e2) v(col_e2) v(out_e2) i(Vdd_e2)
.endc
.end
