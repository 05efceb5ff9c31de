band_high_3sigma, attempt 2: half-width band switches, for less capacitance in BAND 7
=================================================================================

Row: band_high_3sigma, BAND 7 at VTUNE 1.1 V at least 785 MHz at every corner; built design 754.1 MHz at ss_cold. Attempt 1 showed that more current raises the bottom of BAND 0 at ff_hot faster than the top of BAND 7 at ss_cold, so this attempt lowers the capacitance that BAND 7 keeps with every bit switched out.

Design tried
------------

With every bit out, each ring node still carries its seven MIM units in series with their floating bottom plates, whose capacitance is mostly the junction and overlap of the three bank switches. The switches were halved in width: bit 0 W=1 um, bit 1 W=2 um, bit 2 W=4 um, with their junction areas and perimeters halved. The on-resistance doubles, which puts the on-resistance times a unit near 20 ps, still short against the 2 to 5 ns periods of BAND 0.

Runs
----

A what-if, not a drawing: the switches were halved in a scratch copy of the merged extraction of ring_core (24 devices: W, ad, as, pd and ps halved, bits 1 and 2 with half the fingers), and in a scratch copy of band_bank.spice to match, with every other extracted capacitor kept. Same scratch bench and configuration as attempt 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built design
     - Attempt 2
     - Run
   * - BAND 7 at VTUNE 1.1 V (band_high_3sigma, at least 785 MHz)
     - 754.1 MHz
     - 772.7 MHz
     - ss_cold
   * - BAND 0 at VTUNE 0.7 V (band_low_3sigma, at most 478 MHz)
     - 462.6 MHz
     - 467.4 MHz
     - ff_hot
   * - BAND 7 KVCO max/min
     - 1.791
     - 1.792
     - ss_cold
   * - range ratio
     - 1.630
     - 1.653
     - 

Result
------

Not met: 772.7 MHz against 785. The range ratio rose to 1.653, past the 1.642 that the two rows need together, so the switches are the lever that widens the range; the positioning is left to the current (attempt 3).
