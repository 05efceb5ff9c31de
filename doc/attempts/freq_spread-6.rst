freq_spread, attempt 6: longer source and mirror fingers
========================================================

Row: freq_spread, run.freq_mhz over 30 mismatch samples at tt, sigma/mean at most 0.015.

Design tried
------------

The resized stage of attempt 4 with the stage source, the mirror input and the sink copy on 0.7 um fingers at the same W/L (48 source fingers of 10.01/0.7 um, a mirror input of 48.05/0.7 um and a sink copy of 80.08/0.7 um), which nearly doubles the gate area that sets the mirror error. The pmos switches were drawn in ten fingers, the count that kept ring_quadrature inside 0.5 degree on this drawing (0.44 at tt, 0.28 at ss_cold and 0.39 at ff_hot, ``signoff run signoff/ring_core.toml``).

Runs
----

``signoff sim signoff/diaring.toml BENCH --corner CORNER`` on a scratch copy of the project with this design, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - frequency spread, 30 samples
     - 1.486 %
     - run, tt, ``--samples 30``
   * - stage_headroom
     - 0.800 (source 205 mV)
     - headroom, ss_hot
   * - supply current at 625 MHz
     - 3.845 mA
     - push, tt
   * - start-up
     - 78.3 and 73.2 ns
     - start, ff_hot and ss_hot
   * - mean of the source and sink current responses, -3 dB
     - 17.9 MHz (30.7 MHz with 0.5 um fingers)
     - scratch ``.ac`` of the noise bench's replica at ss_cold and VTUNE 0.7 V, loaded with the gates of all four stages

Result
------

freq_spread met by 0.014 % of its 1.5 %, but supply_margin missed and stage_headroom met with nothing to spare. The longer fingers carry a few percent more current for the same mirror input, which moves the push bench's 625 MHz point into BAND 4, and their wider drains hold the rail up during an edge. Cutting the current back to keep BAND 5 raises the spread again, since the error of the mirror in MHz stays while the frequency falls.

Why the three rows can not all hold with margin
-----------------------------------------------

The mirror input's current error is (gm/Id) times its threshold sigma, which at a fixed current falls only with the finger length (freq_spread attempt 3). A longer source widens its drain at the same W/L, which costs stage_headroom, and more stage current, the other lever, costs supply_margin through the band that the push bench takes at 625 MHz. The built design keeps stage_headroom at 0.90 and supply_margin at 3.55 mA and leaves freq_spread at 1.66 %.
