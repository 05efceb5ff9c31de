band_high_3sigma, attempt 1: more V-to-I current through a shorter degeneration
==========================================================================

Row: band_high_3sigma, sweep.f_high_mhz (BAND 7 at VTUNE 1.1 V) at least 785 MHz at every corner, which leaves room for a die 3 sigma slow at the freq_spread limit of 1.5 %. The built design reads 754.1 MHz at ss_cold. Its partner row band_low_3sigma (BAND 0 at VTUNE 0.7 V at most 478 MHz) reads 462.6 MHz at ff_hot, so the two rows together ask the tuning range across corners for a ratio of at least 785 / 478 = 1.642, where the built design gives 754.1 / 462.6 = 1.630.

Why ss_cold is low
------------------

ss_cold has high passives: res_high_po sits 12.5 % above typical there (sky130_fd_pr__res_high_po__var = 0.125 in the kit's res_high corner files), so the V-to-I, whose tuning current is set by its 6.6 kohm degeneration, loses about 11 % of that current to the resistor alone (vtoi_dc reads 19 % less sink current at VTUNE 1.1 V at ss_cold than at tt, threshold and temperature included). ff_hot has low passives and the opposite shift. A probe of stage 1 at ss_cold, BAND 7, over VTUNE (a scratch deck saving the stage's source node, 110 ns at 50 ps, extracted core) put the mean source-to-drain voltage of the stage source XMSRC at 0.091, 0.075 and 0.064 V at VTUNE 0.7, 0.9 and 1.1 V, and its largest at 0.151, 0.125 and 0.108 V during the edges, with VDD 1.62 V. The source is at the edge of triode at the top of BAND 7, which compresses the top of the curve there (kvco_ratio 1.79 at ss_cold).

Design tried
------------

The four degeneration legs XR1 to XR4 shortened from L=29 to L=27.3 um (W=1.41 um), which takes the degeneration about 6 % lower and raises the V-to-I current by about 6 % at every VTUNE.

Runs
----

Schematic vtoi, extracted ring_core, on a scratch copy of the project. The deck is a copy of the sweep deck cut to BAND 0 and BAND 7 at VTUNE 0.7 to 1.1 V, run with ``signoff sim`` on a scratch configuration equal to signoff/diaring.toml with that bench alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built design
     - Attempt 1
     - Run
   * - BAND 7 at VTUNE 1.1 V (band_high_3sigma, at least 785 MHz)
     - 754.1 MHz
     - 766.8 MHz
     - ss_cold
   * - BAND 0 at VTUNE 0.7 V (band_low_3sigma, at most 478 MHz)
     - 462.6 MHz
     - 472.5 MHz
     - ff_hot
   * - BAND 7 KVCO max/min
     - 1.791
     - 1.845
     - ss_cold
   * - range ratio, the first row over the second
     - 1.630
     - 1.623
     - 

Result
------

Not met. The top of BAND 7 at ss_cold rose 1.7 % for 6 % more current, because the stage source is near triode there, while the bottom of BAND 0 at ff_hot rose 2.1 %. The range ratio fell. Reaching 785 MHz this way would need about 15 % more current, which puts BAND 0 at ff_hot near 490 MHz, past band_low_3sigma, and raises the top band's KVCO ratio further. More current alone cannot meet the two rows together.
