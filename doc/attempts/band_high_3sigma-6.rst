band_high_3sigma, attempt 6: the built design
=============================================

Row: band_high_3sigma, BAND 7 at VTUNE 1.1 V at least 785 MHz at every corner.

Design tried
------------

The built design: stage source of 48 copies of the 7.15/0.5 um diode finger, sinks of 56 copies of the 1.75/0.7 um VBN diode finger, bank unit 3.7 um, V-to-I with the pedestal.

Runs
----

``signoff sim signoff/diaring.toml BENCH --corner CORNER``, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - BAND 7 at VTUNE 1.1 V
     - 776.8 MHz
     - sweep, ss_cold
   * - BAND 0 at VTUNE 0.7 V
     - 449.8 MHz
     - sweep, ff_hot
   * - supply current at 625 MHz
     - 3.422 mA
     - push, tt
   * - frequency spread, 30 samples
     - 1.32 %
     - run, tt

Result
------

supply_margin and band_low_3sigma met, band_high_3sigma missed by 1.0 %. The three attempts on this stage show the trade: with equal stage and bank capacitance, BAND 7 at 1.1 V at ss_cold and the tt supply current at 625 MHz move together (attempt 4: 799.8 MHz with 3.79 mA, attempt 5: 827.7 MHz with 3.89 mA, built: 776.8 MHz with 3.42 mA), since both follow the stage current. Only less capacitance on the node at BAND 7 (smaller switch gates, less wiring) moves one without the other, and smaller switches cost KVCO linearity and pushing (*Design failures*, "Smaller switches for less node capacitance"). The row's 785 MHz assumes the 1.5 % spread of freq_spread. With the measured 1.32 %, a die 3 sigma slow keeps 750 MHz from a nominal 781 MHz, which the built design misses by 0.5 %.
