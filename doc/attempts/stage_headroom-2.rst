stage_headroom, attempt 2: 7.5/0.5 um source fingers
====================================================

Row: stage_headroom, headroom.vds_ratio at least 0.8 at every corner.

Design tried
------------

The source fingers of attempt 1 lengthened to 0.5 um at the same W/L (7.5/0.5 um, 5 % wider than the diode finger), sinks of 1.84/0.7 um, bank unit 3.8 um, on the redrawn core. The longer fingers were taken for pushing, which had reached 519 MHz/V at ss_cold.

Runs
----

The headroom bench, ``signoff sim signoff/diaring.toml headroom --corner CORNER``, extracted core, replicas at the stage's finger sizes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source vsd (ratio)
     - Sink vds (ratio)
   * - tt
     - 252 mV (0.92)
     - 237 mV (0.93)
   * - ss_hot
     - 182 mV (0.62)
     - 189 mV (0.66)
   * - ss_cold
     - 161 mV (0.83)
     - 177 mV (0.94)
   * - ff_hot
     - 329 mV (0.89)
     - 287 mV (0.90)

Result
------

Missed at ss_hot, where both devices are at about two thirds of their saturation voltage at the middle of their edges.
