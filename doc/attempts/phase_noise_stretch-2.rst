phase_noise_stretch, attempt 2: a filter on the IBIAS copies
============================================================

Row: phase_noise, noise.pn_1mhz_dbc_hz at most -90 dBc/Hz at every corner, a stretch goal that gates nothing. The built design reads -82.3 dBc/Hz at tt.

Design tried
------------

The IBIAS copies are the only bias devices that carry no tuning, so only their gates may be filtered. The gates of XMFIX, XMBC and XMPED were taken from the IBIAS diode through a 200 kohm res_high_po (W=0.35, L=219 um) onto a 1.7 pF nfet_01v8 capacitor (W=20, L=10 um), a pole near 0.4 MHz. The copies' gates stay on the diode through power-down, so the capacitor needs no time at start.

Runs
----

The noise bench at tt, rerun in a scratch copy of its run folder with the filter added to the netlist, schematic vtoi, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built design
     - Attempt 2
   * - stage current noise density
     - 1.44e-20 A^2/Hz
     - 1.62e-20 A^2/Hz
   * - phase noise estimate at tt
     - -82.3 dBc/Hz
     - -81.7 dBc/Hz

Result
------

Worse by 0.6 dB. The IBIAS diode's gate noise (its 1/gm is about 5 kohm at 20 uA) is far below the thermal noise of a 200 kohm resistor, and a filter whose resistor stays under 5 kohm would need tens of pF for a pole well below 1 MHz. XMBD carries only about 7 % of the stage noise in any case, so the filter was not adopted.
