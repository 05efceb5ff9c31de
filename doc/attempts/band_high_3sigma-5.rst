band_high_3sigma, attempt 5: more stage current and a 4.0 um bank unit
======================================================================

Row: band_high_3sigma, BAND 7 at VTUNE 1.1 V at least 785 MHz at every corner.

Design tried
------------

Attempt 4 with the stage source and sink fingers another 6 % wider and a 4.0 um bank unit, to move the 625 MHz point of tt into a band with less bank capacitance while the top band rises.

Runs
----

A what-if on scratch copies of the merged extraction and the schematics (fingers and MIM units edited in both, so that the extraction still matches), ``signoff sim`` of the push bench at tt and of a cut of the sweep deck to BAND 7 at ss_cold and BAND 0 at ff_hot, each a fixed 130 ns run that averages eight periods from 60 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - BAND 7 at VTUNE 1.1 V, ss_cold
     - 827.7 MHz
   * - BAND 0 at VTUNE 0.7 V, ff_hot
     - 447.2 MHz
   * - supply current at 625 MHz, tt
     - 3.891 mA
   * - BAND 7 KVCO max/min, ss_cold
     - 1.57

Result
------

Both band rows met with room, supply_margin missed by more than in attempt 4. A wider stage raises the tt current at the 625 MHz point as much as it raises the top band at ss_cold.
