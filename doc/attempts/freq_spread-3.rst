freq_spread, attempt 3: four-finger diode fed straight, standard-threshold sink chain
======================================================================================

Row: freq_spread, run.freq_mhz over 30 mismatch samples at tt, sigma/mean at most 0.015.

Design tried
------------

This is the design built. The V-to-I and the fixed copy drive the four-finger VBP diode of 5/0.35 um stage fingers directly, so the one-finger diode, the 1:4 copy and the nmos mirror are gone, and the V-to-I carries about 4.35 times its old current. The sinks and the VBN diode are nfet_01v8 of 1.75/0.7 um fingers (about 40 % less threshold mismatch than nfet_01v8_lvt for the same area), and the sink chain has eight fingers. The cascode bias copy is 18 fingers (60 uA). After the core was drawn, the V-to-I became 136/0.35 um, the stage switches and latches 0.8 of their first size and the bank unit 3.6 um, for the reasons given in *Design failures*.

Runs
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - run.freq_mhz, 30 samples, first cut's core with the new bias (schematic)
     - sigma/mean 2.28 %, 540.2 to 598.4 MHz
     - ``signoff sim signoff/diaring.toml run --corner tt --samples 30``
   * - run.freq_mhz, 30 samples, drawn core (extracted, after the parasitic repair, switches at 0.8, fixed copy of 12 fingers)
     - sigma/mean 1.72 %
     - the same command on the extracted core
   * - bias chain mismatch, vtoi_dc probes widened to 24 fingers
     - sink copy 2.73 %, source copy 1.63 %
     - vtoi_dc, tt, ``--samples 30``

The sign-off run of ``.ci/run`` on a clean clone reads sigma/mean 1.81 % on the final design (extracted core, 30 samples at tt).

Result
------

The spread fell from 5.7 % to 1.81 %, but not to 1.5 %.

Why 1.5 % is out of reach here
------------------------------

The VBP diode is common to every stage, so its error passes whole into the frequency. Its current error is (gm/Id) times the threshold sigma, 10.89 mV um over the root of the gate area for the lvt pfet, which for fingers of fixed current comes to about 5.6 % / (L / 0.35 um) / sqrt(I_D / 21.7 uA). For 1 % at L = 0.35 um the diode needs about 700 uA, and the whole supply budget at 625 MHz is 4 mA, of which the ring takes about 3 mA. Longer fingers cost about 85 mV of headroom at ss_cold (attempt 1), a standard-threshold pfet costs about 0.3 V, and the V-to-I current that feeds the diode is capped near 90 uA by the V-to-I linearity and the mux settling (attempt 2). A gain mirror ahead of the diode brings back the error of its input diode at 20 uA, which is the mismatch this repair removed.
