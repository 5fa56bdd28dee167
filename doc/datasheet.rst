punbuf datasheet
================

punbuf is the output buffer of one column of a 10-bit LCD source driver. It takes
the gamma DAC's voltage and drives a column line of 100 pF to 1 nF from rail to
rail, on IHP SG13G2 sg13_hv devices at 3.3 V. A static MODE pin selects fast
mode, for short line times, or economy mode, for a lower quiescent current.
Two current comparators in the input stage turn on a large push-pull boost on
the column for the length of a slew, and otherwise a small class-AB pair holds
the column through the compensation resistor Rc. The buffer holds no logic.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - IREF
     - input
     - reference current, 1.0 uA into the pin, from a source outside the buffer.
       Without it both boosts and the class-AB pair are held off and COL is
       left at high impedance.
   * - MODE
     - input
     - static CMOS level, 1 = fast, 0 = economy, changed between line times
   * - INP
     - input
     - DAC voltage, 0 to VDD, through the DAC's 10 kohm
   * - INN
     - input
     - inverting input, joined to OUT for unity gain
   * - OUT
     - output
     - class-AB output, the feedback node
   * - COL
     - output
     - the column line, 100 pF to 1 nF

Operating range
---------------

VDD from 3.0 to 3.6 V, -20 to 85 C, IREF 1.0 uA, column load 100 pF to 1 nF.
The cell is 160.7 x 88.4 um.

.. image:: punbuf_layout.png
   :width: 60%

Figures
-------

Every figure in the table is from the extracted netlist of the drawn buffer,
from the whole ``signoff run signoff/punbuf.toml`` on the work tree of commit
ec23c6e, and is the worst over the bench's columns, steps, loads and
samples at that corner. The offset and mismatch rows are 30 samples at tt, and
the offset rows give the mean plus and minus 3 sigma. The table is generated
by ``python3 doc/plots.py --table-only --values
build/signoff/punbuf/spec/values.csv``. The shunt added to the model's DC deck
after that run moved the model's figures at tt by under 0.01 percentage points
(model bench at tt, ``signoff sim``).

.. include:: datasheet_table.rst

Every row is met at every corner except these, which stand in signoff/pending
with their reasons:

- model_agreement: the model's fast-mode settling time is up to 52.3 % away
  from the transistors' (ss_hot, fall), against 10 %. Four attempts are
  recorded in doc/attempts/.
- offset_eco_low: -12.09 mV (mean and 3 sigma of 30 samples, low side) against
  12 mV. The bottom mirror sets most of it, and a larger mirror costs more
  phase margin than the buffer has. Three attempts are recorded.
- linearity_mismatch, a row of our own: 2.62 mV in one sample of 30 against
  2 mV, for the same cause. Three attempts are recorded.
- The quiescent current at ff, 3.6 V, -20 C, a crossing outside CI (up to
  16.30 uA fast and 7.32 uA economy against limits stated at tt).
- The stretch goals: fast-mode settling in 1.5 us (2.08 us at ss_hot) and an
  economy idle current of 4 uA (5.77 to 6.10 uA at tt).

Curves
------

The curves are made by ``make datasheet`` (doc/plots.py), from ``signoff sim``
runs at tt on the extracted buffer and from the model with model/params_tt.svh.

Full-swing settling into 1 nF, in both modes, with the model overlaid. The
second figure shows the column's distance from its final value, with the 3 mV
band.

.. image:: settle_full.png
.. image:: settle_error.png

Settling time against step size. The lines are the model into 1 nF, and the
points are the transistors' settle_steps benches (1 nF filled, 100 pF open) and
the full swings.

.. image:: settle_vs_step.png

Loop gain and phase in fast mode at 100 pF and 1 nF, at three input levels.

.. image:: loop.png

DC deviation from the best-fit line over 0.15 V to VDD - 0.15 V, both modes.

.. image:: dc_lin.png

The offset's 30 mismatch samples at three common modes, both modes, with the
12 mV limit.

.. image:: offset.png

Idle supply current by mode and corner, at five input levels.

.. image:: iq.png

Model
-----

model/punbuf.sv is a real-number SystemVerilog model for panel-level
simulation, with the ports vin, mode, vcol and iq and the load CLOAD as a
parameter. Its parameters come from transistor runs of the extracted buffer,
made by model/characterise.py at each corner, and the file of the typical
corner, model/params_tt.svh, is committed.

The model settles a full swing into 1 nF in fast mode within 2.5 us at every
corner (model_settle_fast, at most 2.00 us), and the parameters that CI
characterises at tt match the committed file (params_drift, 0.000 %). Its
settling times do not yet agree with the transistors' to 10 %. On the rises
they are 0.2 to 21 % off, and on the falls 17 to 52 % off. The slew, the first
overshoot and the refractory hold agree well. The difference lies in the burst
that brings the column back after the first overshoot, which on the
transistors often ends further past its threshold than the model has it, and
in whether that leaves the column inside the 3 mV band (design notes, "Real-number
model against the transistors"). A panel simulation with the model therefore
shows settling times that can be some tens of percent off the transistors' at a
corner, most of all on falling steps.

.. list-table:: Full-swing fast-mode settling into 1 nF (signoff run, model bench)
   :header-rows: 1

   * - corner
     - rise, transistors
     - rise, model
     - fall, transistors
     - fall, model
   * - tt
     - 1.667 us
     - 1.313 us
     - 1.360 us
     - 1.080 us
   * - ss_cold
     - 1.860 us
     - 1.572 us
     - 1.485 us
     - 0.880 us
   * - ss_hot
     - 2.079 us
     - 1.739 us
     - 1.315 us
     - 2.003 us
   * - ff_hot
     - 1.188 us
     - 1.191 us
     - 1.628 us
     - 1.353 us

Each step of the settle_steps sequence at tt, on the transistors and on the
model, in both modes:

.. include:: datasheet_steps.rst

Panel example
-------------

``make panel`` runs 480 columns of the model into 1 nF for 64 line times in
each mode (2.5 us fast, 6 us economy), driven through a 10-bit gamma ladder by a
seeded sequence of grey codes (model/panel.sv, model/panel.py). It prints the
worst column error at each line's end and the run time of each line. On this
machine Icarus takes about 2 minutes a line in fast mode and 5 minutes in
economy mode, so a whole run takes about 2 and 5 hours.

The run of this session was started on an earlier cut of the model, before its
last two changes (the wind-up lag on OUT - COL and the notch on a short slew),
and had reached line 41 in fast mode and line 16 in economy mode when this
datasheet was written. Its worst column error at a line's end was 1.23 mV in
fast mode and 0.67 mV in economy mode, over those lines, each from a column
that had taken a near full-swing code. No run of the committed model has
finished all 64 lines yet.
