freq_spread, attempt 4: the resized stage
=========================================

Row: freq_spread, run.freq_mhz over 30 mismatch samples at tt, sigma/mean at most 0.015.

Design tried
------------

The resized stage (stronger switches, low-threshold nmos switches and latch, pmos latch at 8.82 um) with the stage source at 10 times the mirror input (four 8.58/0.5 um fingers), which meets stage_headroom at every corner. The first rows below are from before the sink copy's cascode was brought to the input cascode's current density (*Design failures*).

Runs
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - run.freq_mhz, 30 samples
     - sigma/mean 1.66 %, 562.1 to 591.5 MHz
     - ``signoff sim signoff/diaring.toml run --corner tt --samples 30``, extracted core
   * - the same, after the sink copy's cascode was brought to the input cascode's density (the built design)
     - sigma/mean 1.65 %
     - the same command
   * - the same, built stage before the resize
     - sigma/mean 1.32 %
     - sign-off run of ``.ci/run`` on a clean clone of 20b6f1c

The first 15 samples were rerun from their decks with one device type's threshold mismatch set to zero in a scratch copy of the kit's global parameters at a time. Against sigma/mean 1.72 % for those 15 samples with every mismatch on, the share of each type (the root of the difference of the variances) is:

.. list-table::
   :header-rows: 1

   * - Mismatch removed
     - sigma/mean
     - Share
   * - pfet_01v8_lvt (stage sources, mirror input, sink copy)
     - 0.87 %
     - 1.49 %
   * - nfet_01v8 (sinks, VBN diode)
     - 1.56 %
     - 0.74 %
   * - nfet_01v8_lvt (switches, nmos latches, V-to-I, bias copies)
     - 1.67 %
     - 0.42 %
   * - pfet_01v8 (pmos switches and latches)
     - 1.70 %
     - 0.31 %
   * - res_high_po (degeneration)
     - 1.74 %
     - 0

Result
------

Missed. The mirror input against the stage sources carries most of the spread. The resized stage follows its source current more closely than the built stage, which ran its source in triode through much of each edge, so the same mirror error now reaches the frequency more fully.
