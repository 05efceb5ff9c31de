phase_noise_stretch, attempt 1: a VBN diode of sixteen fingers
==============================================================

Row: phase_noise, noise.pn_1mhz_dbc_hz at most -90 dBc/Hz at every corner, a stretch goal that gates nothing. The built design reads -82.3 dBc/Hz at tt and -80.0 dBc/Hz at ff_hot.

Where the noise is
------------------

A device summary of the noise bench's replica at tt (its deck run in ngspice with ``noise ... dec 1 1meg 1meg 1`` and ``print all`` of the summary plot, on the powered-down design with the schematic vtoi) puts 70.6 % of the sink current's noise power in the VBN diode XMNVBN, 9.8 % in the sink itself, 5.9 % in the IBIAS diode XMBD and 5.7 % in the mirror input XMPIN. The source current's noise is 42.3 % XMPIN, 25.2 % the fixed copy XMFIX and 15.5 % XMBD. The sink's density is about seven times the source's, so the VBN diode sets most of the estimate, and most of its noise at 1 MHz is flicker noise.

Design tried
------------

XMNVBN at sixteen fingers of 1.75/0.7 um in place of eight, with the sink copy XMPN and its cascode XMPNC doubled to keep the stage sinks at their current. The sink mirror's ratio falls from 7 to 3.5, which halves the diode's noise at the sinks and doubles the VBN pole.

Runs
----

The noise bench at tt (``signoff sim signoff/diaring.toml noise --corner tt``), rerun in a scratch copy of its run folder with the three devices changed in the netlist, schematic vtoi, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Built design
     - Attempt 1
   * - stage current noise density
     - 1.44e-20 A^2/Hz
     - 0.99e-20 A^2/Hz
   * - phase noise estimate at tt
     - -82.3 dBc/Hz
     - -83.9 dBc/Hz
   * - VBN diode current at tt (tune bench operating point, sink replica / 7)
     - 108 uA
     - 215 uA

Result
------

1.6 dB better, and 6.1 dB short of the goal. The doubled copy adds about 108 uA at tt, which takes supply_margin from 3.549 mA to about 3.66 mA against its 3.6 mA, so the change was not adopted.
