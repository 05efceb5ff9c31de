stage_headroom, attempt 4: stronger switches and a 10:1 source mirror
=====================================================================

Row: stage_headroom, headroom.vds_ratio at least 0.8 at every corner.

Design tried
------------

Attempt 3's stage with its switches and latches resized and a lower stage current. The pmos switches are 36.4 um in twelve fingers, the nmos switches 11.76 um on the low-threshold device, the pmos latch 8.82 um and the nmos latch 4.41 um on the low-threshold device. The mirror input has four 8.58/0.5 um fingers, so the 48 source fingers copy it 10 to 1 in place of 12 to 1, and the sink copy's cascode is 33.36 um, at the input cascode's current density. Source, sinks and bank are unchanged.

Before it was built, scratch copies of the headroom bench's deck on the extracted core (device sizes edited in the merged netlist) gave these at ss_hot, BAND 7 and VTUNE 1.1 V:

.. list-table::
   :header-rows: 1

   * - Change from attempt 3
     - Source ratio
     - Sink ratio
     - BAND 7 at 1.1 V, ss_cold
   * - none
     - 0.646
     - 0.690
     - 777.1 MHz
   * - source and its diode 1.5 times wider
     - 0.703
     - 0.697
     - 794.0 MHz
   * - sinks and their diode 1.5 times wider
     - 0.657
     - 0.662
     - 808.0 MHz
   * - switches 1.5 times wider
     - 0.774
     - 0.852
     - 797.1 MHz
   * - the built sizes
     - 0.922
     - 0.883
     - 799.4 MHz

Wider bias devices hardly moved the row, because their drains hold the rail and the sink node up during an edge. The switches are the lever, and the latches had to follow them to leave the static state (*Design failures*).

Runs
----

The headroom bench, ``signoff sim signoff/diaring.toml headroom --corner CORNER``, extracted core of the built design.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source vsd (ratio)
     - Sink vds (ratio)
   * - tt
     - 330 mV (1.31)
     - 317 mV (1.35)
   * - ss_hot
     - 242 mV (0.90)
     - 245 mV (0.92)
   * - ss_cold
     - 210 mV (1.18)
     - 251 mV (1.44)
   * - ff_hot
     - 445 mV (1.30)
     - 371 mV (1.25)
   * - ff_cold
     - 431 mV (1.91)
     - 402 mV (2.07)

Result
------

Met at every corner, 0.898 at ss_hot. The same stage reads 3.55 mA of supply at 625 MHz at tt (push bench) and 775.7 MHz for BAND 7 at 1.1 V at ss_cold (sweep bench), which is attempt 7 of band_high_3sigma.
