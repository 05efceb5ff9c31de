stage_headroom, attempt 3: the built design
===========================================

Row: stage_headroom, headroom.vds_ratio at least 0.8 at every corner.

Design tried
------------

The built design: stage source of 48 copies of the 7.15/0.5 um diode finger, sinks of 56 copies of the 1.75/0.7 um VBN diode finger, switches and latches at 0.875, bank unit 3.7 um, on the redrawn core.

Runs
----

The headroom bench, ``signoff sim signoff/diaring.toml headroom --corner CORNER``, extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source vsd (ratio)
     - Sink vds (ratio)
   * - tt
     - 261 mV (0.96)
     - 248 mV (0.99)
   * - ss_hot
     - 189 mV (0.65)
     - 197 mV (0.69)
   * - ss_cold
     - 167 mV (0.87)
     - 186 mV (0.99)
   * - ff_hot
     - 341 mV (0.92)
     - 299 mV (0.94)
   * - ff_cold
     - 351 mV (1.44)
     - 334 mV (1.61)

Result
------

Met at four corners, missed at ss_hot (0.646). At ss_hot both starving devices reach only about two thirds of their saturation voltage at the middle of their edges: the standard-threshold switches are slowest there, so they draw the edge charge from the rail and the sink node about as fast as the source and sink replace it, and neither node moves far enough for the device behind it to saturate. A stage in which the current sets both edges at ss_hot needs switches that are stronger relative to the source and sink. That costs gate capacitance on the node, hence supply current at 625 MHz and the top band at ss_cold (attempt 6 of band_high_3sigma), and the attempts with smaller switches went the other way (*Design failures*). The independent review of the stage change also found that the row samples one instant per edge and passes at ss_cold although the source delivers little of its edge charge above its saturation voltage there, and asked for a whole-edge figure. That redefinition and a stage that meets it are the next step.
