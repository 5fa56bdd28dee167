model_agreement, attempt 3: hold for each side, and a wound-up burst
====================================================================

Change
------

The refractory hold was measured for each boost (a notch after a rise and one
after a fall). The first burst after a hold starts at once and lets go with a
lag of its own, measured on the same notch as the distance past the DC
threshold over the column slope there. The boost lag of attempt 2 was measured
for each side on a grey-level step up and one down.

Command
-------

As attempt 1, with the model and the deck as described (not committed), at
ss_hot, ff_hot and ss_cold.

Figures
-------

err_pct, rise and fall: ss_hot 6.3 and 74.6 %, ff_hot 1.7 and 25.2 %, ss_cold
3.3 and 18.9 %. The rises were within 7 %. The falls still missed, because the
notch's burst lag did not carry over to the burst after a full swing.
