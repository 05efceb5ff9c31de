ci_cpu_time, attempt 4: per-band model check and a fine step only over the quadrature windows
==============================================================================================

Budget: the whole ``.ci/run`` under 200 CPU-minutes and under 30 minutes of wall time on 8 cores.

Design tried
------------

The model bench fits and checks each band as soon as its ngspice process ends, and once a band's printed error is over the model_agreement limit (read from the locked limits at run time) it starts no further band and ends its own running ones, so that the planted model fault's rerun stops early. The quad bench runs its quadrature run without a step limit up to where its probe at the same band and VTUNE settled, and takes 10 ps steps only from there. The same change set brought the stage without its cascode, its 7.15/0.5 um source fingers and the headroom bench.

Runs
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - quad bench, nominal die, before and after the fine-step change
     - 47.5 and 30.2 to 33.2 CPU s
     - ``signoff sim signoff/diaring.toml quad --corner tt --samples 0``, design before the stage change
   * - model bench with the planted model fault, before and after the per-band check
     - 530 and 401 CPU s
     - ``signoff sim signoff/diaring.toml model --corner tt`` on a patched scratch copy, design before the stage change, alone on the machine
   * - whole CI, built design
     - 30 min 5 s, 222.1 CPU-minutes
     - ``.ci/run`` on a clean clone of 20b6f1c, GNU time
   * - model bench, five corners, and its fault's rerun
     - 49.9 and 38.7 CPU-minutes
     - the same run (datasheet CPU table)

Result
------

Not met. The two savings are real on the old design, but the fault's rerun saves little in CI, where it runs when the machine is idle and all eight bands start together, and the built stage's frequency runs are longer: the model bench rose from 41.4 to 49.9 CPU-minutes and the sweep from 42.8 to 47.2. The 0.5 um source fingers put about twice the gate capacitance on VBP, which recovers more slowly after the start of the stage current. A faster VBP (a start-up boost from EN, as planned with the power-down mode) and a rerun of the model fault that stops within a band are what is left.
