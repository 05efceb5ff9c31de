crossing_vtoi_linearity, attempt 1: the V-to-I device's length
============================================================

Row: vtoi_linearity, the max/min of dIs/dVTUNE over VTUNE 0.7 to 1.1 V from vtoi_dc, at most 1.1. It reads 1.101 at a crossing outside the CI corners (ss, 1.98 V, -40 C, high passives), where XMVI is in weak inversion at VTUNE 0.7 V, and 1.086 at ff_cold. The row shares XMVI's gate with mux_settle (VCTRL within 1 mV in 160 ns), which reads 159.9 ns at ff, 1.62 V, 85 C, so XMVI's gate area cannot grow.

Design tried
------------

XMVI (nfet_01v8_lvt, W=136 um, nf=16) at L=0.25, 0.30 and 0.40 um against the drawn 0.35 um.

Runs
----

vtoi_dc and mux_settle of signoff/diaring.toml, on a scratch copy of the project with a scratch configuration that holds the five CI corners and the six crossings (``signoff run CONFIG --only spec``, schematic vtoi and tune_mux).

.. list-table::
   :header-rows: 1

   * - XMVI length
     - vtoi_linearity, ss 1.98 V -40 C
     - vtoi_linearity, ff_cold
     - mux_settle, ff 1.62 V 85 C
   * - 0.35 um (built)
     - 1.1010
     - 1.0861
     - 159.9 ns
   * - 0.25 um
     - 1.1134
     - 1.0920
     - 154.8 ns
   * - 0.30 um
     - 1.1043
     - 1.0876
     - 157.2 ns
   * - 0.40 um
     - 1.1003
     - 1.0866
     - 162.8 ns

Result
------

Not met. The shorter device carries less current at the same VTUNE (a stage sink copy of 47.1 against 48.5 uA at VTUNE 0.7 V, tt, for 0.25 um), so its threshold is higher here and VTUNE 0.7 V sits further in weak inversion. The longer one gains 0.0007 and breaks the mux settling limit.
