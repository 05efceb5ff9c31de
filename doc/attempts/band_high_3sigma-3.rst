band_high_3sigma, attempt 3: 1 um switch fingers with the shorter degeneration
==========================================================================

Row: band_high_3sigma, BAND 7 at VTUNE 1.1 V at least 785 MHz at every corner; built design 754.1 MHz at ss_cold. Attempts 1 and 2 give the two levers: the switches widen the range ratio, and the current moves the range up.

Design tried
------------

The bank switches keep their finger count and take 1 um fingers (bit 0 W=1 um nf=1, bit 1 W=2 um nf=2, bit 2 W=4 um nf=4), which is how the layout script would draw them, with junctions scaled from the drawn 2 um fingers, and the degeneration legs are L=27.3 um as in attempt 1.

Runs
----

A what-if on scratch copies of the merged extraction, band_bank.spice and vtoi.spice; same scratch bench and configuration as attempts 1 and 2. A separate scratch run at tt (a copy of the sweep deck at VTUNE 0.9 V with one fixed step for every band) read BAND 7 at 885.4, 885.5 and 886.9 MHz with 50, 25 and 12 ps steps, and BAND 4 at 583.3, 586.0 and 586.4 MHz, so the sweep's 25 ps step reads the upper bands up to about 0.16 % low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built design
     - Attempt 3
     - Run
   * - BAND 7 at VTUNE 1.1 V (band_high_3sigma, at least 785 MHz)
     - 754.1 MHz
     - 785.6 MHz
     - ss_cold
   * - BAND 0 at VTUNE 0.7 V (band_low_3sigma, at most 478 MHz)
     - 462.6 MHz
     - 477.8 MHz
     - ff_hot
   * - BAND 7 KVCO max/min
     - 1.791
     - 1.828
     - ss_cold
   * - BAND 7 KVCO max/min
     - 1.616
     - 1.722
     - ff_hot
   * - range ratio
     - 1.630
     - 1.644
     - 

Result
------

Both rows met on the what-if, with 0.08 % and 0.04 % to spare, which is less than the 0.16 % that the sweep's own time step moves the upper bands, and less than a drawn layout of the narrower switches would move the extracted capacitance. The best range ratio of the three attempts (1.653, attempt 2) leaves about 0.3 % to each row if the current is set between attempts 2 and 3. These records do not show the row out of reach: the next step is to draw the switches with 1 um fingers, set the degeneration from the extraction of that drawing, and rerun every row, including vtoi_linearity (1.086 at ff_cold against 1.1, which a shorter degeneration worsens) and the kvco_ratio crossing (2.04, which more current raises). Even met, the row assumes the 1.5 % spread of freq_spread; with the measured 1.81 % a die 3 sigma slow would need 791 MHz, past the best ratio found here.
