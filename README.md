# punbuf

punbuf is the output buffer of one column of a 10-bit LCD source driver. It is a
rail-to-rail class-AB unity-gain buffer on IHP SG13G2 sg13_hv devices at 3.3 V,
and it settles a full swing into a 1 nF column line in a fast and an economy
mode.

The input stage has an NMOS and a PMOS pair into a folded stacked mirror, whose
class-AB control sets the gates GAP and GAN of a small push-pull pair on OUT. Two
current comparators each hold a one-finger replica of one class-AB device against
a threshold current of a few times its idle. During a large step the replica's
current rises past the threshold, and the comparator turns on a large boost
device on COL through a current-mirror gate driver. The class-AB current is the
column error over Rc, so the boost lets go when the column is close. The resistor
Rc (rsil) joins OUT to COL and sets the compensation zero; in fast mode a
transmission gate bypasses its economy segment.

A few parts keep the boost well behaved. Source-follower clamps stop GAP and GAN
about 0.8 V past idle during a slew, so the input stage brings them back
quickly. A copy of each boost device at 1:14.5 of its width drives OUT, so OUT
leads the column by Rc times a fourteenth of the boost, the input stage leaves
slew early, and the boost tapers into the target instead of overshooting. A
slope lead from COL (1 pF MIM per comparator) takes boost gain away above about
3 V/us, which matters at 100 pF. While one boost runs it holds the other
comparator off for about 0.55 us (1.4 us in economy mode), so the class-AB
loop, not the opposite boost, takes back an overshoot. Grey-level steps
overshoot far more into 100 pF than into 1 nF, and a small step into 100 pF can
still fire the opposite boost once before the column settles (doc/datasheet.rst,
"Figures"). In economy mode the bottom mirror of the input stage is degenerated
for a lower offset. With no reference current a hold-off node forces both
boosts and the class-AB pair off.

```
             +---------+   NB PB NC PC   +-----------+   GAP, GAN   +------------+
 IREF ------>| pb_bias |---------------->| pb_input  |------------->|  pb_out    |
 MODE ------>|         |--+              |           |      |       | class-AB   |--+-- OUT --> INN
             +---------+  | MODE, MODEB  +-----------+      |       | pair on OUT|  |
                          |                  ^   ^          v       |            |  Rc (rsil, TG
                          |           INP ---+   INN    +---------+ | boost pair |  |  bypass in fast)
                          |                             | pb_comp |-+ on COL     |  |
                          +---------------------------->|         | GBP, GBN     |--+-- COL --> column
                                                        +---------+              |      100 pF to 1 nF
                                                             ^ COL (slope lead)  +------------+
```

| cell | ports |
|---|---|
| pb_bias | VDD VSS IREF MODE MODEB NB PB NC PC |
| pb_input | VDD VSS MODE INP INN NB PB NC PC GAP GAN HOLD HOLDB |
| pb_comp | VDD VSS NB PB GAP GAN GBP GBN COL HOLD HOLDB |
| pb_out | VDD VSS MODE MODEB GAP GAN GBP GBN OUT COL |
| punbuf | VDD VSS IREF MODE INP INN OUT COL |

pb_comp has COL as a port beyond the plan, for the slope lead
(doc/design_notes.rst, "Boost hunting at 100 pF"), and pb_input has MODE, whose
switches short the bottom mirror's degeneration in fast mode (doc/design_notes.rst,
"Mirror degeneration in economy mode"). HOLD and HOLDB run from pb_comp's
hold-off node to pb_input, where they switch the class-AB control off when the
reference is lost (doc/design_notes.rst, "Hold-off current through the class-AB
control").

## Layout

![punbuf layout](doc/punbuf_layout.png)

The buffer is drawn as one cell, punbuf, 161.9 x 89.6 um, by layout/punbuf.py in
KLayout from the kit's PCells (layout/bias.py, input.py, comp.py and out.py draw
the blocks, layout/top.py places and joins them). pb_comp and pb_input form the
upper row, pb_out and pb_bias the lower one, sharing the VSS rail. The input
pairs, the stacked mirror, the bias mirrors and the comparators' sinks, sources
and driver mirrors are common-centroid with dummies. `make layout` writes
build/gds/punbuf.gds, and the picture above was made by
`klayout -zz -r layout/punbuf.py -rd png=doc/punbuf_layout.png`. Every row is
judged on the extracted netlist of that GDS.

Beside the kit's DRC deck, which signoff runs, `make test` measures two of the
kit's rules on the GDS with a script of our own, layout/rules.py: every part of
an N+ area outside a well within 20 um of a contacted substrate tie (LU.b), and
the space beside wide lines on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f,
M2.e to M5.f, TM2.bR). On the current layout the farthest N+ point is 10.9 um
from a tie, and the closest wide-line space is 0.60 um on Metal5 beside the MIM
plates, exactly at the M5.f limit.

## Results

Every figure below is from the extracted netlist of the drawn buffer, from the
whole `signoff run signoff/punbuf.toml -j 8` on commit 6b3240a, whose circuit and
layout are those of this commit. doc/datasheet.rst has the same figures as a
generated table. A range is the spread over the bench's DUTs, steps or input
levels at that corner. The offset and mismatch rows are 30 samples at tt.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function (error at window end) | 5 mV | 0.07 mV | 0.05 mV | 0.22 mV | 0.25 mV | met |
| settle_fast_rise | 2.5 us | 1.05 us | 1.56 us | 2.18 us | 0.87 us | met |
| settle_fast_fall | 2.5 us | 1.07 us | 1.07 us | 1.56 us | 1.16 us | met |
| settle_eco_rise | 6.0 us | 2.41 us | 2.66 us | 4.16 us | 1.36 us | met |
| settle_eco_fall | 6.0 us | 1.71 us | 1.56 us | 2.34 us | 2.10 us | met |
| settle_fast stretch | 1.5 us | 1.07 us | 1.56 us | 2.18 us | 1.16 us | missed |
| iq_fast (tt only) | 16 uA | 13.72 to 13.96 uA | | | | met |
| iq_eco (tt only) | 7 uA | 5.78 to 6.11 uA | | | | met |
| iq_eco stretch | 4 uA | 5.78 to 6.11 uA | | | | missed |
| linearity | 2 mV | 0.016 mV | 0.013 mV | 0.031 mV | 0.054 mV | met |
| offset_fast low, mid, high (mean and 3 sigma) | 12 mV | 8.1, 4.7, 6.2 mV | | | | met |
| offset_eco low, mid, high (mean and 3 sigma) | 12 mV | 7.9, 4.1, 7.2 mV | | | | met |
| stability (phase margin) | 45 deg | 51.2 deg | 49.6 deg | 53.1 deg | 48.3 deg | met |
| startup (10 us supply ramp) | 20 us | 2.36 us | 1.98 us | 3.53 us | 1.94 us | met |
| settle_steps_fast (our own) | 2.5 us | 1.78 us | 1.60 us | 2.05 us | 1.59 us | met |
| settle_steps_eco (our own) | 6.0 us | 4.15 us | 3.36 us | 3.60 us | 3.29 us | met |
| overshoot_fast (our own, full swings into 1 nF) | 5 mV | 0 mV | 0 mV | 0 mV | 0.003 mV | met |
| overshoot_eco (our own, full swings into 1 nF) | 5 mV | 0 mV | 0 mV | 0 mV | 0.002 mV | met |
| bursts_fast (our own) | 1 | 3 | 2 | 1 | 2 | missed, pending |
| bursts_eco (our own) | 1 | 3 | 3 | 2 | 3 | missed, pending |
| bursts_steps_fast (our own) | 1 | 3 | 3 | 4 | 2 | missed, pending |
| bursts_steps_eco (our own) | 1 | 3 | 4 | 4 | 4 | missed, pending |
| stability_ff_cold (our own, ff, 3.6 V, -20 C, bcs) | 45 deg | | | | 46.7 deg | met |
| mode_change_settle (our own) | 100 % | 55 % | 77 % | 80 % | 45 % | met |
| mode_change_glitch (our own) | 50 mV | 0.12 mV | 0.13 mV | 0.14 mV | 0.18 mV | met |
| boost_hold_off (our own) | 16 uA | 0.030 uA | 0.025 uA | 0.030 uA | 0.026 uA | met |
| hold_entry_move (our own) | 5 mV | 1.07 mV | 0.97 mV | 1.38 mV | 8.91 mV | missed, pending |
| hold_entry_iq (our own) | 1 uA | 0.004 uA | 0.003 uA | 0.005 uA | 0.024 uA | met |
| iq_mismatch_fast (our own, every sample) | 16 uA | 14.48 uA | | | | met |
| iq_mismatch_eco (our own, every sample) | 7 uA | 6.55 uA | | | | met |
| linearity_mismatch (our own, every sample) | 2 mV | 2.41 mV | | | | missed, pending |
| model_agreement (rise, fall) | 10 % | 3.9, 10.5 % | 12.3, 5.5 % | 13.1, 4.3 % | 21.6, 10.4 % | missed, pending |
| model_settle_fast (our own, model's worst) | 2.5 us | 1.18 us | 1.25 us | 1.89 us | 1.28 us | met |
| params_drift (our own) | 5 % | 0.00 % | | | | met |
| fault comparator_threshold | caught by iq_fast | 16.83 uA | | | | caught |
| fault boost_width | caught by settle_fast_rise | 2.62 to 3.69 us over the corners | | 3.69 us | | caught |
| fault boost_width_model | caught by model_settle_fast | | | 3.60 us | | caught |

The two boost_width entries apply the same patch, which narrows the pull-up
boost to a quarter. The fault figures are those of the same run.

The offset rows read higher on the 30 sign-off samples than on 300. On commit
2857061, whose devices are this commit's (the layout has changed since in its
wiring alone),
`signoff sim signoff/punbuf.toml offset --samples 300 -j 6` reads 8.43, 4.16
and 6.66 mV in fast mode and 8.02, 4.44 and 7.30 mV in economy mode (low, mid
and high). The design target for offset_eco_low is 9 mV on 300 samples.

offset_eco_low is met since the economy degeneration. linearity_mismatch has
three recorded attempts in doc/attempts/: the offset step between the PMOS-only
and NMOS-only regions sets it, and the degeneration does not touch it. The burst
rows, model_agreement and hold_entry_move stand in signoff/pending with their
causes and attempts (doc/design_notes.rst, "Relaxation after the taper",
"Real-number model against the transistors" and "Boost leak when the reference
is lost").

The drawn configuration (signoff/punbuf_drawn.toml) adds DRC, LVS and
extraction of the punbuf cell, the function_drawn row at tt, ss_hot and ff_hot,
and the centroid_swap fault, which LVS must catch. signoff/pending lists every
unmet row and every part not built yet, each with its reason; `make test`
prints it.

## Model

model/punbuf.sv is a real-number SystemVerilog model of the buffer for
panel-level simulation (ports vin, the DAC voltage; mode, 1 = fast; vcol, the
column; iq, the supply current; the load CLOAD as a parameter, 100 pF to 1 nF).
It steps the column as a capacitor fed by the class-AB pair through Rc and by
the boost pair, with the full drive of each boost against column voltage, the
slope lead, the release a recovery time after OUT passes INP, one exponential
tail after the release (the column current is the error over R_TAIL), the
refractory hold, the proportional range of each comparator, linear settling at
Rc CL, the offset and the idle current of each mode. Its parameters come from
transistor runs of the extracted buffer at one corner: DC sweeps of column
current against column voltage and against error, and small, grey-level, large
and notched steps (model/char_dc.sp, model/char_tran.sp). model/characterise.py
runs them, fits R_TAIL on the large steps, writes the corner's parameter file,
and compares the model with the transistors on the full-swing fast-mode rise
and fall into 1 nF, which it never fits on. It is the command of the model
bench, so `signoff run` does this at every corner. model/params_tt.svh is its
typical-corner output, committed and made by `make params`.

The model does not yet agree with the transistors to the specification's 10 %
at every corner. On the sign-off run of commit 6b3240a it is 3.9 and 10.5 % off
at tt (rise and fall), 12.3 and 5.5 % at ss_cold, 13.1 and 4.3 % at ss_hot and
21.6 and 10.4 % at ff_hot, where the transistors' fast rise is the quickest.
The transistor runs hold their time step to 5 ns, which does not resolve the end
of the fast rise at ff_hot, and there the model's rise is far slower than the
resolved transistors' (doc/datasheet.rst, "Model").
After the slew the model lumps the transistors' last bursts and the Rc CL tail
into one exponential fitted on the large steps, and the transistors' full swing
does not end the way their large step does at every corner (doc/design_notes.rst,
"Real-number model against the transistors").
model_agreement stands in signoff/pending with six recorded attempts.

The buffer holds no logic, so there is no logic flow, no logic bench and no
logic fault; the model's own bench is model/tb_punbuf.sv in Icarus.

## Set-up

```
make          # draws the layout, then the function bench at tt through signoff sim
make test     # pytest, the model's Icarus bench, the layout and its rule script, both signoff runs, then the pending list
```

Beyond those two, `make model-test` runs the model's self-checking Icarus
bench alone, `make params` makes model/params_tt.svh anew, `make panel` runs the
panel example (480 columns of the model for 64 lines in each mode), and `make
datasheet` makes the datasheet's plots (doc/datasheet.rst).

CI runs `bash .ci/run`, which installs make, patch, pytest, matplotlib and numpy,
stops if ngspice, KLayout, signoff or Icarus Verilog is missing (they come with
the machine image, and the model needs Icarus 13 rather than an older packaged
one), and then calls `make test`. `make -j6 crossings` runs nine benches at the six
crossing corners of crossings/punbuf.toml outside CI and writes
doc/crossings.rst. On the extracted buffer it took about an hour on 8 cores,
most of it the idle bench's 30 mismatch samples at each corner. Every row is met
at every crossing except the quiescent current at ff, 3.6 V, -20 C (up to
16.30 uA fast and 7.32 uA economy against limits stated at tt), on commit
7ab6e8d. The loop bench alone, with its input levels across the NMOS pair's
turn-on, was run on commit 6b3240a at the twelve crossings of tt, ss and ff with
3.0 and 3.6 V and -20 and 85 C
(`signoff sim signoff/punbuf.toml loop --corner tt,ss_hot,ff_hot --at vdd=3.0,3.6 --at temp=-20,85`).
Its thinnest phase margin is 46.7 degrees, at ff, 3.6 V, -20 C in economy mode
at 100 pF and INP 1.10 V, the point that the row stability_ff_cold holds in CI.

| configuration | kind | what it holds |
|---|---|---|
| signoff/punbuf.toml | models | every locked row, the rows of our own, the model bench, the comparator_threshold and boost_width faults; punbuf judged on its extracted layout |
| signoff/punbuf_drawn.toml | analog | DRC, LVS and extraction of the drawn punbuf, the function_drawn row and the centroid_swap fault |

### CI time

The slowest parts of CI are the model bench, which runs eight times (the four
corners and again under the boost_width_model fault), the idle bench with its 30
mismatch samples, and the function bench, whose runs take about five minutes
each. The model bench runs the DC deck and one transient deck a column, each
stopped after its last measured window, two decks at a time, about two minutes a
corner. The idle and hold_off benches hold their time step to 200 ns in their
quiet levels, which halves an idle run (36 against 86 s at tt, the same figures
to the last printed digit).

The sign-off run that the results above come from took these times on 8 cores,
with the machine otherwise idle:

| stage of `signoff run signoff/punbuf.toml -j 8` on commit 6b3240a | time |
|---|---|
| spec, every bench at its corners and samples | 1184 s |
| faults, the three planted faults | 318 s |

The loop bench takes one DUT through its twelve input levels, each with an
operating point of its own, in 22 to 56 s a run, 30 runs in all.

`bash .ci/run` on a fresh clone of commit f344bf1, with a copy of shared/ beside
it, an empty HOME and the machine otherwise idle, passed in 1787 s (29.8 minutes)
on 8 cores. Its circuit and layout are those of commit 565a7e6, whose CI had
taken 2138 s in the same way (1219 s of spec, 376 s of faults and 352 s of the
drawn configuration's spec), so the time of a run moves by minutes from one
run to the next. The same CI on commit 207eeef, before the loop bench's twelve
input levels, had taken 1346 s.

| stage of the CI run on commit f344bf1 | time |
|---|---|
| `signoff run signoff/punbuf.toml`: spec | 950 s |
| `signoff run signoff/punbuf.toml`: faults | 332 s |
| `signoff run signoff/punbuf_drawn.toml`: DRC, LVS, extraction, spec, faults | 8, 2, 2, 318 and 7 s |
| the rest: apt, pip, `python3 -m pytest -q tests` (102 s), `make model-test`, `make -B layout`, layout/rules.py, start-up of each run | about 170 s |

A run of CI on commit 7355cbf had stopped in the faults stage after 909 s
(doc/design_notes.rst, "Fault builds lost to the kit's temporary files").

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice | every bench, with the kit's OSDI models |
| KLayout | the layout script (klayout -zz) and, through signoff, DRC |
| Magic, netgen | LVS and extraction, through signoff |
| IHP SG13G2 open PDK | sg13_hv devices, rsil and cap_cmim and their PCells, under PDK_ROOT |
| python3 with numpy | the post scripts of dc_lin and loop, the crossings report, the model's characterisation |
| Icarus Verilog (iverilog -g2012) | the model, its bench, its characterisation runs and the panel example |
| matplotlib | the datasheet's plots (doc/plots.py) |
| python3 with the klayout module | layout/rules.py |
| pytest | tests of the post scripts, the crossings report and the rule script |
| make, patch | the two commands; patch applies the planted faults |

## Documents

| file | contents |
|---|---|
| doc/datasheet.rst | the datasheet: pins, operating range, every row per corner, the main curves |
| doc/design_review.rst | each review finding, its fix and the row or run that covers it |
| doc/design_notes.rst | each design failure met so far, its cause and fix |
| doc/crossings.rst | every figure of the crossings run, made by crossings/report.py |
| doc/attempts/ | the recorded attempts at rows still missed |
