crossing_kvco_ratio, attempt 3: a straighter V-to-I
===================================================

Row: kvco_ratio at most 2.0; 2.072 in BAND 7 at ss, low passives, 1.62 V, -40 C.

Design tried
------------

A pedestal sink of 1/3 of the pin current from the V-to-I's source to VSS, with the fixed-part copy cut from 9 to 8 fingers (the 2 + 8 split of the crossing_vtoi_linearity attempt records), which keeps the V-to-I out of weak inversion at VTUNE 0.7 V.

Runs
----

As in attempt 1, and vtoi_dc and mux_settle at the five CI corners and the six crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built
     - Attempt 3
   * - BAND 7 KVCO max/min, ss low passives 1.62 V -40 C
     - 2.072
     - 2.164
   * - BAND 7 KVCO max/min, ss_cold
     - 1.791
     - 1.877
   * - vtoi_linearity, worst of 11 corners
     - 1.101
     - 1.086

Result
------

Worse. The V-to-I's low slope at the bottom of the range, in weak inversion when cold, had been offsetting part of the stage's compression at the top, so straightening it bends the tuning curve more. The row is held between band_high at ss_cold, which rules out less current, and the stage source's headroom at 1.62 V, which these attempts did not change; a stage with less drop across its source and cascode at 1.62 V is what is left.
