band_high_3sigma, attempt 4: stage without its cascode on the redrawn core, 7.5/0.5 um source fingers
======================================================================================================

Row: band_high_3sigma, BAND 7 at VTUNE 1.1 V at least 785 MHz at every corner. Attempts 1 to 3 were made on the stage with its cascode. This and the next two are on the stage without it, on the core redrawn for less ring-node wiring (28.7 to 29.7 fF a node against 48 to 50 fF).

Design tried
------------

Stage source of 48 fingers of 7.5/0.5 um (5 % wider than the 7.15/0.5 um mirror diode finger), sinks of 56 fingers of 1.84/0.7 um, bank unit 3.8 um, V-to-I with the pedestal, and everything else as built.

Runs
----

``signoff sim signoff/diaring.toml BENCH --corner CORNER`` on the working tree of that design, which was not committed, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - BAND 7 at VTUNE 1.1 V (band_high_3sigma, at least 785 MHz)
     - 799.8 MHz
     - sweep, ss_cold
   * - BAND 0 at VTUNE 0.7 V (band_low_3sigma, at most 478 MHz)
     - 453.5 MHz
     - sweep, ff_hot
   * - supply current at 625 MHz (supply_margin, at most 3.6 mA)
     - 3.791 mA
     - push, tt
   * - pushing
     - 467.1 MHz/V
     - push, ss_cold

Result
------

band_high_3sigma met, supply_margin missed: the 625 MHz point at tt landed in BAND 4 at VTUNE 0.94 V, where three bank units are switched in.
