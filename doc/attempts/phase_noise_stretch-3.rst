phase_noise_stretch, attempt 3: longer sinks and VBN diode
==========================================================

Row: phase_noise, noise.pn_1mhz_dbc_hz at most -90 dBc/Hz at every corner, a stretch goal that gates nothing. The built design reads -82.3 dBc/Hz at tt.

Design tried
------------

The flicker noise of the sink chain falls with gate area. The VBN diode XMNVBN and the noise bench's replica sink were taken from L=0.7 to L=1.0 um at the same W/L (diode 20 um in eight fingers, sink 140 um in 56 fingers), which doubles their gate area at the same overdrive. The stage sinks of the extracted core were not redrawn, so the whole-VCO part of the bench ran with L=0.7 sinks under a diode of L=1.0, which moved its frequency.

Runs
----

The noise bench at tt, rerun in a scratch copy of its run folder with the changed devices, schematic vtoi, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built design
     - Attempt 3
   * - stage current noise density (replica, both devices changed)
     - 1.44e-20 A^2/Hz
     - 1.05e-20 A^2/Hz
   * - phase noise estimate at tt
     - -82.3 dBc/Hz at 565 MHz
     - -85.0 dBc/Hz at 510 MHz (sinks of the core unchanged)

Result
------

The stage current noise fell by 27 %, worth about 1.4 dB at the same frequency and current, and the estimate stays some 6 dB short of the goal. The change would double the gate capacitance on VBN, whose pole sets most of tune_bandwidth (18.8 MHz at ff_hot now), and needs every stage sink redrawn, so it was not adopted.

Why the goal is out of reach on this architecture
-------------------------------------------------

Even with the VBN diode silent the sink current's noise would fall to about 29 % of its value, and the estimate at tt would be near -86.5 dBc/Hz, in line with the design review's finding that the bias alone can't reach -90 dBc/Hz. The rest sits in the stage's own sink, the mirror input and the IBIAS copies, none of which may be filtered without a pole inside the CDR loop, and each gain of a few dB costs supply current that supply_margin does not leave.
