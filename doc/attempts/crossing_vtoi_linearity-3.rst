crossing_vtoi_linearity, attempt 3: a pedestal current through the V-to-I
========================================================================

Row: vtoi_linearity at most 1.1; 1.101 at the crossing ss, 1.98 V, -40 C. A fixed current drawn from XMVI's source keeps the device out of weak inversion at VTUNE 0.7 V without adding gate area.

Design tried
------------

A pedestal sink XMPED (nfet_01v8_lvt, L=2 um, fingers of the bias diode's size) from XMVI's source to VSS, with the fixed-part copy XMFIX cut by as many fingers or fewer, so that the current into the stage mirror stays near the built one. Three splits: pedestal 3 fingers with XMFIX 6 or 7, and pedestal 2 fingers with XMFIX 7 or 8 (the built XMFIX has 9).

Runs
----

vtoi_dc and mux_settle on the scratch configuration of attempt 1 (11 corners), and for the 2 + 8 split the whole VCO, BAND 0 and BAND 7 over VTUNE 0.7 to 1.1 V (a copy of the sweep deck cut to those bands, extracted core), at ss_cold and ff_hot, and at ss with low passives, 1.62 V, -40 C on a scratch configuration holding the crossings.

.. list-table::
   :header-rows: 1

   * - Split (pedestal + XMFIX fingers)
     - vtoi_linearity, worst of 11 corners
     - mux_settle, worst
   * - built (0 + 9)
     - 1.1010 (ss 1.98 V -40 C)
     - 159.9 ns
   * - 3 + 6
     - 1.0913 (ff 1.62 V 85 C)
     - 158.5 ns
   * - 3 + 7
     - 1.0969 (ff 1.62 V 85 C)
     - 158.5 ns
   * - 2 + 7
     - 1.0806 (ff 1.62 V 85 C)
     - 159.0 ns
   * - 2 + 8
     - 1.0861 (ff 1.62 V 85 C)
     - 159.0 ns

.. list-table:: Whole VCO, split 2 + 8
   :header-rows: 1

   * - Figure
     - Built
     - 2 + 8
   * - BAND 7 KVCO max/min, ss_cold (kvco_ratio, at most 2.0)
     - 1.791
     - 1.877
   * - BAND 7 at VTUNE 1.1 V, ss_cold
     - 754.1 MHz
     - 762.8 MHz
   * - BAND 0 at VTUNE 0.7 V, ff_hot
     - 462.6 MHz
     - 470.2 MHz
   * - BAND 7 KVCO max/min, ss low passives 1.62 V -40 C
     - 2.072
     - 2.164

Result
------

vtoi_linearity met at every corner, but the specification's kvco_ratio loses margin: the V-to-I's slope at the bottom of the range, low in weak inversion, had been offsetting part of the stage's compression at the top of BAND 7, so a straighter V-to-I gives a more bent tuning curve where kvco_ratio is worst. Since kvco_ratio is the first need of the link's designers, the pedestal was not built. The row misses by 0.1 %, and what holds it is its trade with mux_settle and with kvco_ratio.
