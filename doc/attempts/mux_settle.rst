mux_settle: attempts
====================

The row holds VCTRL within 1 mV of its final value after TEST_EN rises (0.7 to 1.1 V) and after it falls, within 160 ns. Every figure below is from the schematic at tt, made by ``signoff sim signoff/diaring.toml mux_settle --corner tt``.

The rise settles in under 3 ns in every attempt. The fall is the slow case, because VCTRL drives the gate of the V-to-I device and that gate charge is shared with the 10 pF of the loop filter when the mux returns to VTUNE. The filter's 10 kohm then restores VTUNE with a time constant near 120 ns.

.. list-table::
   :header-rows: 1

   * - Attempt
     - V-to-I device
     - Fall settling
     - Other effect
   * - 1
     - W = 120 um, L = 0.5 um, one mirror finger at the diode
     - 144 ns (met)
     - VBP recovered slowly from the start kick, and the frequency crept by 0.4 % for 100 ns after EN, so frequency runs did not settle within 0.1 %
   * - 2
     - W = 480 um, L = 0.5 um, four fingers at the diode (current)
     - 250 ns
     - the frequency settles within 0.1 % about 25 ns after EN
   * - 3
     - W = 336 um, L = 0.35 um
     - 210 ns
     - gm R at VTUNE 0.7 V falls from 6.5 to 6.1
   * - 4
     - W = 288 um, L = 0.3 um
     - 195 ns
     - gm R 5.9, slope spread 1.069 against 1.1

Analysis: the disturbance scales with the gate charge of the V-to-I device, and its recovery is set by the loop filter, which the VCO does not own. A smaller device at four times the current runs out of gm R before the settling meets 160 ns. The next step is a V-to-I that keeps the gate small while the mirror diode stays wide, for example a second copy of the V-to-I current into the diode from a current mirror, which is not built yet.
