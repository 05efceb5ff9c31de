crossing_kvco_ratio, attempt 1: more stage current
=================================================

Row: kvco_ratio, the max/min of KVCO between adjacent VTUNE points within a band, at most 2.0 (the specification's first need). It reads 2.072 in BAND 7 at a crossing outside the CI corners: ss, low passives, 1.62 V, -40 C. At 1.62 V the stage source runs at the edge of triode at the top of BAND 7 (largest source-to-drain voltage 0.108 V at VTUNE 1.1 V in a probe at ss_cold), which compresses the top of the curve.

Design tried
------------

The degeneration legs XR1 to XR4 at L=27.3 um against 29 um, about 6 % more V-to-I current at every VTUNE.

Runs
----

BAND 0 and BAND 7 over VTUNE 0.7 to 1.1 V (a copy of the sweep deck cut to those bands, extracted core), with ``signoff sim`` on a scratch configuration that holds the crossings, on a scratch copy of the project.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built
     - Attempt 1
   * - BAND 7 KVCO max/min, ss low passives 1.62 V -40 C
     - 2.072
     - 2.148
   * - BAND 7 at VTUNE 0.7 / 1.1 V there
     - 551.9 / 819.8 MHz
     - 561.7 / 831.6 MHz
   * - BAND 7 KVCO max/min, ss_cold
     - 1.791
     - 1.845

Result
------

Worse: more current pushes the top of BAND 7 further into the source's compression. The other way, about 6 % less current, would bring the ratio near 2.0 by the same slope, but it takes BAND 7 at VTUNE 1.1 V at ss_cold from 754.1 MHz to about 741 MHz, under the 750 MHz of band_high.
