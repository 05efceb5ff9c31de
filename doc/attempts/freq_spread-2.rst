freq_spread, attempt 2: six-finger diode of 7/0.5 um fingers and a longer sink chain
=====================================================================================

Row: freq_spread, run.freq_mhz over 30 mismatch samples at tt, sigma/mean at most 0.015.

Design tried
------------

As attempt 1, with six diode fingers (130 uA at VTUNE 0.9 V), sink fingers of W=1.75 L=0.7 (lvt) in a six-finger chain, the cascode bias copy at 8 fingers with its diode narrowed to keep the stage source vsd near 0.26 V, and degeneration of four res_high_po legs of 1.41 um (two in series, two in parallel). XMVI was varied from 120/0.25 to 300/0.15 um.

Runs
----

Schematic, ``signoff sim signoff/diaring.toml vtoi_dc --corner CORNER`` and ``signoff sim signoff/diaring.toml mux_settle --corner tt`` on a scratch copy of the project. The chain figures are from vtoi_dc with ``--samples 30`` at tt and its probes widened to 24 fingers, so that the probes' own mismatch (about 1 %) hardly counts.

.. list-table::
   :header-rows: 1

   * - XMVI (W/L um)
     - vtoi_linearity, ff_cold
     - vtoi_headroom, ss_cold
     - mux_settle, tt
   * - 240/0.25
     - 1.109
     - 0.759 V
     - 181.2 ns
   * - 120/0.25
     - 1.127
     - 0.762 V
     - 139.3 ns
   * - 120/0.5
     - 1.126
     - 0.759 V
     - 154.5 ns
   * - 180/0.25
     - 1.116
     - 0.760 V
     - 162.3 ns
   * - 240/0.18
     - 1.112
     - 0.762 V
     - 177.3 ns
   * - 300/0.15
     - 1.077
     - 0.763 V
     - 191.2 ns
   * - 180/0.18
     - 1.118
     - 0.764 V
     - 158.6 ns

Chain mismatch at tt (XMVI 240/0.25): sink copy sigma 2.73 %, source copy 1.28 %, vtoi supply 298 uA.

Result
------

No XMVI size meets vtoi_linearity and mux_settle together, and the 0.5 um diode leaves the V-to-I drain within 10 mV of its limit at ss_cold. The gate charge that sets the mux settling grows with XMVI's width and its current, and gm times R falls as the current rises at a fixed degeneration voltage, so the V-to-I current, which is the diode current here, cannot grow much beyond the first cut's diode current.
