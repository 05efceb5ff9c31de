band_high_3sigma, attempt 7: the resized stage
==============================================

Row: band_high_3sigma, BAND 7 at VTUNE 1.1 V at least 785 MHz at every corner.

Design tried
------------

The stage of attempt 6 with stronger switches (pmos 36.4 um in twelve fingers, nmos 11.76 um on the low-threshold device), a pmos latch of 8.82 um, a low-threshold nmos latch the stage source at 10 times the mirror input and the sink copy's cascode at the input cascode's current density, which meets stage_headroom (stage_headroom attempt 4).

Runs
----

``signoff sim signoff/diaring.toml BENCH --corner CORNER``, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - BAND 7 at VTUNE 1.1 V
     - 775.7 MHz
     - sweep, ss_cold
   * - BAND 0 at VTUNE 0.7 V
     - 432.4 MHz
     - sweep, ff_hot
   * - supply current at 625 MHz
     - 3.554 mA, BAND 5
     - push, tt
   * - frequency spread, 30 samples
     - 1.66 %
     - run, tt, ``--samples 30``

Result
------

Missed by 1.2 %, against 1.0 % before. The band plan now has room at the bottom (a ratio of 1.79 between BAND 7 at ss_cold and BAND 0 at ff_hot against the 1.64 that the two 3 sigma rows need), but not the supply current: BAND 7 at ss_cold and the point that the push bench takes at 625 MHz still follow the stage current together, and 1.8 % more stage current moves that point into BAND 4 at about 0.35 mA more (*Design failures*, "Supply current at 625 MHz lands on a band"). With the measured spread of 1.66 % a die 3 sigma slow keeps 750 MHz from a nominal 789 MHz.
