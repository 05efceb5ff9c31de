freq_spread, attempt 5: the resized stage with the 12:1 mirror
==============================================================

Row: freq_spread, run.freq_mhz over 30 mismatch samples at tt, sigma/mean at most 0.015.

Design tried
------------

The resized stage of attempt 4 with the mirror input of the built design (four 7.15/0.5 um fingers, 12:1 to the source), which gives the stage a fifth more current.

Runs
----

``signoff sim signoff/diaring.toml run --corner tt --samples 30`` on the independent reviewer's clone of the resized stage, extracted core: sigma/mean 1.508 %, nominal 663.8 MHz, sigma 9.99 MHz.

Result
------

Missed by 0.5 %. The sigma in MHz is about that of attempt 4, and the ratio is lower only because the frequency is higher. The fifth more stage current also moves the push bench's 625 MHz point from BAND 5 into BAND 4 (at 0.858 V), where the supply current reads 3.86 mA against supply_margin's 3.6 mA (push bench at tt on a scratch copy of the extracted core with the mirror input edited, *Design failures*, "Supply current at 625 MHz lands on a band").
