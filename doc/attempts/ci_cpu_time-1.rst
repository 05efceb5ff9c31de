ci_cpu_time, attempt 1: the model bench in four processes, a stronger cascode bias and shorter searches
=========================================================================================================

Budget: the whole ``.ci/run`` under 200 CPU-minutes (user and system time by GNU time), so that a 2-core machine finishes within two hours, and under 30 minutes of wall time on 8 cores.

Starting point
--------------

The first clean-clone run with the model bench took 50 min 48 s and 221 CPU-minutes. The model bench ran its 48 runs in one ngspice process, and the planted model fault reran it at five corners, two at a time, after every other bench. Most runs needed three to five eight-period windows before two agreed, because the cascode bias VBPC, fed 60 uA and loaded by about 4 pF of cascode gates, took some 50 ns to recover from the dip that the start of the stage current puts on it.

Changes tried
-------------

- The model bench ran its bands in four single-threaded ngspice processes of two bands each.
- The cascode bias copy XMBC doubled to 36 fingers (120 uA) with its diode XMPB doubled in width, so VBPC recovers about twice as fast, for 60 uA more supply current (supply_current 3.86 mA at tt against 4.0).
- The run bench stops once settled rather than at 150 ns, and the quadrature search starts at BAND 5 and VTUNE 0.86 V, where a typical die reaches 625 MHz, with 50 ps probes.

Runs
----

Three clean-clone runs of the same design on 8 cores: each a fresh ``git clone`` of the project into a scratch folder with a copy of the shared documents beside it, then ``bash .ci/run`` there with an empty HOME, timed by GNU time.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU-minutes
   * - first run with the model bench, an earlier commit
     - 50 min 48 s
     - 221
   * - attempt 1, commit 8caf52b
     - 29 min 50 s
     - 217.5
   * - attempt 1, commit 3a73aa6
     - 30 min 31 s
     - 218.8
   * - attempt 1, commit cc5d1a8
     - 32 min 34 s
     - 230.3

Result
------

Wall time at the budget, CPU time over it. In the cc5d1a8 run the model bench's four processes ran beside the eight that signoff runs, up to 23 runnable processes on 8 cores from minute 10 to 17 by the run folders' file times, and the model bench alone counted 719 CPU seconds at tt, against 363 s for its 48 runs on an idle machine (in a probe that timed them on the ring node P1, with run lengths within 2 % of these).
