crossing_kvco_ratio, attempt 2: less capacitance in BAND 7
==========================================================

Row: kvco_ratio at most 2.0; 2.072 in BAND 7 at ss, low passives, 1.62 V, -40 C. With every bit switched out, BAND 7 keeps the capacitance of the floating bottom plates, mostly the bank switches' junctions and overlap.

Design tried
------------

Bank switches at half width (bit 0 W=1 um, bit 1 W=2 um, bit 2 W=4 um), a what-if on scratch copies of the merged extraction of ring_core and of band_bank.spice, with every other extracted capacitor kept.

Runs
----

As in attempt 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built
     - Attempt 2
   * - BAND 7 KVCO max/min, ss low passives 1.62 V -40 C
     - 2.072
     - 2.075
   * - BAND 7 at VTUNE 0.7 / 1.1 V there
     - 551.9 / 819.8 MHz
     - 566.3 / 838.6 MHz
   * - BAND 7 KVCO max/min, ss_cold
     - 1.791
     - 1.792

Result
------

No change: the band moves up by 2 to 3 % as a whole, and the compression at the top keeps its shape, since it comes from the stage source's headroom rather than from the load.
