stage_headroom, attempt 1: stage without its cascode, 5/0.35 um source fingers
=============================================================================

Row: stage_headroom, headroom.vds_ratio at least 0.8 at every corner: the smaller of the stage source's vsd at the middle of P2's rising edge and the P sink's vds at the middle of P2's falling edge, each over the saturation voltage of a replica finger on the running VBP or VBN, at BAND 7 and VTUNE 1.1 V.

Design tried
------------

The stage source without its cascode, 48 fingers of 5/0.35 um against 56 sink fingers of 1.75/0.7 um, switches and latches at 0.875, on the first drawing of the core.

Runs
----

The headroom bench, ``signoff sim signoff/diaring.toml headroom --corner CORNER``, extracted core. The ss_hot figure is from the independent review of the change, on the same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - vds_ratio
   * - tt
     - 0.968
   * - ss_cold
     - 0.926
   * - ff_hot
     - 0.91
   * - ss_hot
     - 0.687

Result
------

Missed at ss_hot. With the cascode, the source had sat at 0.42 to 0.45 of its saturation voltage at tt, ss_cold and ff_hot.
