model_agreement, attempt 2: OUT following INP, and a boost lag
==============================================================

Change
------

OUT became a node of its own that follows INP through the loop's response time,
so the class-AB pair and both comparators see OUT minus COL at once as the
column moves. At a slew's release OUT is put back at INP. Each boost reaches
its DC current through a first-order lag measured on a 40 mV grey-level step.

Command
-------

As attempt 1, with the model and the characterisation deck as described (not
committed), at ss_hot, ff_hot and ss_cold.

Figures
-------

err_pct, rise and fall: ss_hot 9.9 and 102.2 %, ff_hot 51.6 and 27.4 %, ss_cold
3.4 and 22.5 %. The bursts now stopped at the boost's DC threshold. On the
transistors the pull-down burst that follows a rise also stops there, but the
pull-up burst after a fall often runs well past it, so the falls were far off.
