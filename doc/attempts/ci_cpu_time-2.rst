ci_cpu_time, attempt 2: one process per band, started only on an idle core
===========================================================================

Budget: the whole ``.ci/run`` under 200 CPU-minutes and under 30 minutes of wall time on 8 cores. Attempt 1 left 217.5 to 230.3 CPU-minutes, much of it from crowding: the model runs at tt took 363 CPU seconds on an idle machine (attempt 1), 466 s beside one other model bench (eight processes on eight cores) and 719 s in the sign-off run.

Change tried
------------

The model bench runs each band's six runs as one single-threaded ngspice process. It starts a band at once when none of its own is running, and otherwise only while the kernel's count of runnable processes (procs_running in /proc/stat) shows an idle core, slowest band first. A busy sign-off run then gets one or two model processes per corner, and the fault reruns, which signoff runs two corners at a time, fill the cores that are free. The results do not depend on the grouping: the 40 frequencies at tt were identical with four processes and with eight.

Runs
----

One clean-clone run of commit 2de6d50 on 8 cores: a fresh ``git clone`` of the project into a scratch folder with a copy of the shared documents beside it, then ``bash .ci/run`` there with an empty HOME, timed by GNU time. Bench times are the wall time of each run folder, which is its CPU time for a one-thread run with its own core, and the model bench's own count.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - wall time
     - 29 min 0 s
   * - CPU-minutes (12790 s user, 110 s system)
     - 215.0
   * - model bench, five corners / its fault rerun, five corners
     - 44.8 / 44.7 CPU-minutes
   * - sweep / quad (30 samples) / push / run (30 samples)
     - 42.2 / 30.5 / 12.4 / 12.0 CPU-minutes
   * - start_static / testmode / prescale / start / noise
     - 8.3 / 8.1 / 4.5 / 3.8 / 2.8 CPU-minutes
   * - most runnable processes in the sign-off run
     - 8 (from the run folders' times)

Result
------

Wall time inside the budget, CPU time over it by 15 minutes. Two later clean-clone runs of the same design, of commits 6b43336 and e60c3af, took 27 min 10 s with 204.7 CPU-minutes and 27 min 58 s with 210.0. Crowding is gone, so what is left is the work itself, and the model bench with its fault rerun is 90 of the 215 minutes.
