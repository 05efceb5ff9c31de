freq_spread, attempt 3: four-finger diode fed straight, standard-threshold sink chain
======================================================================================

Row: freq_spread, run.freq_mhz over 30 mismatch samples at tt, sigma/mean at most 0.015.

Design tried
------------

This is the design built. The V-to-I (XMVI 120/0.5, as in the first cut) and the fixed copy drive the four-finger VBP diode of 5/0.35 um stage fingers directly, so the one-finger diode, the 1:4 copy and the nmos mirror are gone. The V-to-I carries 4.35 times its old current, with 7.7 kohm of degeneration. The sinks and the VBN diode are nfet_01v8 of 1.75/0.7 um fingers (about 40 % less threshold mismatch than nfet_01v8_lvt for the same area), and the sink chain has eight fingers. The cascode bias copy is 18 fingers (60 uA).

Runs
----

Schematic, on a scratch copy of the project with the new vtoi and sinks in the first cut's core:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - run.freq_mhz, 30 samples
     - mean 575 MHz, sigma 13.1 MHz (2.28 %), 540.2 to 598.4 MHz
     - ``signoff sim signoff/diaring.toml run --corner tt --samples 30``
   * - bias chain mismatch, vtoi_dc probes widened to 24 fingers
     - sink copy 2.73 %, source copy 1.63 %
     - vtoi_dc, tt, ``--samples 30``
   * - vtoi_linearity
     - at most 1.091 (ff_cold)
     - vtoi_dc, every corner
   * - vtoi_headroom
     - 0.822 V (ss_cold)
     - vtoi_dc, every corner
   * - mux_settle
     - at most 155.6 ns (ss_hot)
     - mux_settle, every corner
   * - vtoi supply at VTUNE 0.9 V
     - 338 uA (395 uA before)
     - vtoi_dc, tt

Result
------

Met every project row, and the spread fell from 5.7 % to 2.28 %, but not to 1.5 %. The extracted core's figure from the sign-off run is in the README.

Why 1.5 % is out of reach here
------------------------------

The VBP diode is common to every stage, so its error passes whole into the frequency. Its current error is (gm/Id) times the threshold sigma, 10.89 mV um over the root of the gate area for the lvt pfet, which for fingers of fixed current comes to about 5.6 % / (L / 0.35 um) / sqrt(I_D / 21.7 uA). For 1 % at L = 0.35 um the diode needs about 700 uA, and the whole supply budget at 625 MHz is 4 mA, of which the ring takes about 3 mA. Longer fingers cost about 85 mV of headroom at ss_cold (attempt 1), a standard-threshold pfet costs about 0.3 V, and the V-to-I current that feeds the diode is capped near 90 uA by the V-to-I linearity and the mux settling (attempt 2). A gain mirror ahead of the diode brings back the error of its input diode at 20 uA, which is the mismatch this repair removed.
