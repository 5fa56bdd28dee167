# punbuf

punbuf is the output buffer of one column of a 10-bit LCD source driver. It is a
rail-to-rail class-AB unity-gain buffer on IHP SG13G2 sg13_hv devices at 3.3 V,
and it settles a full swing into a 1 nF column line in a fast and an economy
mode.

The input stage has an NMOS and a PMOS pair into a folded stacked mirror, whose
class-AB control sets the gates GAP and GAN of a small push-pull pair on OUT. Two
current comparators each hold a replica of one class-AB device against a
threshold current. During a large step the replica's current rises past the
threshold, and the comparator turns on a large boost device on COL through a
push-pull gate driver. The class-AB current is the column error over Rc, so the
boost lets go when the column is within a few millivolts. The resistor Rc (rsil)
joins OUT to COL and sets the compensation zero; in fast mode a transmission
gate bypasses its economy segment.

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
| pb_input | VDD VSS INP INN NB PB NC PC GAP GAN |
| pb_comp | VDD VSS NB PB GAP GAN GBP GBN COL |
| pb_out | VDD VSS MODE MODEB GAP GAN GBP GBN OUT COL |
| punbuf | VDD VSS IREF MODE INP INN OUT COL |

pb_comp has COL as a port beyond the plan. Each comparator takes a slope lead
from the column through a 1 pF MIM capacitor, so that the boost lets go early
enough at 100 pF (doc/design_notes.rst, "Boost hunting at 100 pF").

## Results

This is the first transistor cut, on the schematic with estimated wire loads.
Every figure comes from `signoff sim signoff/punbuf.toml BENCH --corner C`,
one bench at one corner, on commit 6173d4b; the worst corner is the worst of
the four sign-off corners (tt, ss_cold, ss_hot, ff_hot). CI runs the whole
`signoff run` on every commit.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| function_tt, function (error at window end) | 5 mV | 0.074 mV | 0.658 mV (ss_hot) | met |
| settle_fast_rise | 2.5 us | 1.78 us | 3.15 us (ss_hot) | unmet at ss_hot, pending |
| settle_fast_fall | 2.5 us | 2.43 us | 3.51 us (ss_hot), 2.52 us (ss_cold) | unmet at ss_hot and ss_cold, pending |
| settle_eco_rise | 6.0 us | 3.12 us | 5.33 us (ss_hot) | met |
| settle_eco_fall | 6.0 us | 4.82 us | 6.73 us (ss_hot) | unmet at ss_hot, pending |
| settle_fast stretch | 1.5 us | 1.78, 2.43 us | | missed |
| iq_fast (tt only) | 16 uA | 12.7 to 13.5 uA | | met |
| iq_eco (tt only) | 7 uA | 5.19 to 5.62 uA | | met |
| iq_eco stretch | 4 uA | 5.19 to 5.62 uA | | missed |
| linearity | 2 mV | 0.019 mV | 0.076 mV (ff_hot) | met |
| offset, mean plus 3 sigma, 30 samples at tt | 12 mV | 8.95 mV (fast), -10.74 mV (eco) | | met |
| stability (phase margin) | 45 deg | 51.3 deg | 45.3 deg (ff_hot, 100 pF, fast) | met, thin |
| startup | 20 us | 0.97 to 3.44 us | 4.40 us (ss_hot) | met |
| model_agreement | 10 % | | | not built, pending |
| fault comparator_threshold | caught by iq_fast | | | caught in CI |

signoff/pending lists every unmet row and every part not built yet (the
model, the layout, the drawn configuration, two faults, the datasheet and the
crossings run outside CI), each with its reason. `make test` prints it.

## Set-up

```
make          # function bench at tt through signoff sim, prints its figures
make test     # pytest, the whole signoff run, then the pending list
```

CI runs `bash .ci/run`, which installs make, patch, pytest and matplotlib and
then calls `make test`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice | every bench, with the kit's OSDI models |
| IHP SG13G2 open PDK | sg13_hv devices, rsil and cap_cmim, under PDK_ROOT |
| python3 with numpy | the post scripts of dc_lin and loop |
| pytest | tests of the post scripts |
| make, patch | the two commands; patch applies the planted fault |

## Documents

| file | contents |
|---|---|
| doc/design_review.rst | each review finding, its fix and the row or run that covers it |
| doc/design_notes.rst | each design failure met so far, its cause and fix |
