ci_cpu_time, attempt 3: shorter frequency runs
==============================================

Budget: the whole ``.ci/run`` under 200 CPU-minutes. After attempt 2 the runs are not crowded, so the CPU time is the length of the frequency runs times their number. Every whole-VCO frequency run starts from the EN reset state, waits 30 ns and ends when two successive eight-period averages agree within 0.08 %. This attempt looked for what sets that length.

Probes
------

All on scratch decks at tt, extracted core, with ``signoff sim`` on scratch configurations.

.. list-table::
   :header-rows: 1

   * - Probe
     - Finding
   * - CK0's edges are placed to a few ps by the 50 ps step: timing the windows on the ring node P1 (BAND 3 at VTUNE 1.0 V: period spread 3.5 ps on CK0, 0.39 ps on P1)
     - the model bench at tt needed the same windows (48 runs, 3998 ns in all on CK0 in the cc5d1a8 clean-clone run, against 4070 ns on P1 in ``signoff sim`` on a scratch copy), so the runs are not limited by the measurement
   * - period of BAND 7 at VTUNE 0.7 V over 250 ns, with the bias nodes
     - VBP, VBPC and VBN settle to 0.1 mV by 80 ns; the period drifts 0.06 % more after that
   * - BAND 0 at VTUNE 0.9 V with VBN, VBPC or VBP held by an ideal source at its settled value
     - VBN held: settled in the first window, 6 ns after EN. VBPC held: 0.14 % off at 35 ns. VBP held: 0.19 % off. Built design: 0.25 % off at 35 ns. VBPC falls from 0.893 to 0.846 V as the stage current starts (10 to 15 ns) and returns with a time constant near 8 ns
   * - a MIM capacitor from EN to VBN (14 and 20 um squares, about 0.4 and 0.8 pF) to start VBN at once
     - the ring started 2 to 4 ns earlier, and the window at 31 to 33 ns still read 0.25 % off, since the dip on VBPC moves with the start
   * - a 100 ps step (four runs at VTUNE 0.9 V, BANDs 0, 3, 4 and 7)
     - 44 s of CPU against 36 s at 50 ps: the coarser edges need more windows (seven for BAND 3)
   * - a 50 ps step where the sweep and the short benches take 25 ps
     - 25 % less CPU, but BAND 4 reads 0.53 % below a 12 ps run, against 0.07 % at 25 ps
   * - testmode at 50 ps
     - no saving (299 against 288 CPU seconds) and an Icarus time-reversal error

Result
------

Not met. The run length is set by VBPC's recovery from the start of the stage current, which a stiffer cascode bias would shorten only for more supply current (3.86 mA of the 4.0 mA allowed at tt), and the steps are set by accuracy. Two levers are left and were not taken: runs that go on from one VTUNE to the next instead of starting from the EN reset state, which the architecture's rule for frequency runs excludes, and a cascode bias buffer with its own current. The model bench and its fault rerun, 48 runs at each of five corners twice, stay about 90 of the 215 CPU-minutes.
