freq_spread, attempt 1: V-to-I straight into an eight-finger diode of 7/0.5 um fingers
========================================================================================

Row: freq_spread, run.freq_mhz over 30 mismatch samples at tt, sigma/mean at most 0.015. The first cut measured 5.7 % (30 quad samples at tt, BAND 5, VTUNE 0.93 V).

Design tried
------------

The one-finger diode, the 1:4 copy and the nmos 1:1 mirror between the V-to-I and the stage mirror were removed, and the V-to-I drove the VBP diode directly. The diode had eight stage fingers, and the stage source finger became W=7 L=0.5 (same W/L as 5/0.35), because the error of a mirror of fixed finger current falls as 1/L. XMVI carried 8.7 times its old current (about 174 uA at VTUNE 0.9 V), the sink chain had six fingers and the cascode bias copy XMBC was cut from 36 to 12 fingers.

Runs
----

All runs are schematic, on scratch copies of vtoi swapped into the run folders that ``signoff sim signoff/diaring.toml BENCH --corner CORNER`` wrote. The mismatch figure is from a DC deck of the planned vtoi with 4 x 56 source and 8 x 56 sink fingers at VCTRL 0.93 V, tt, seeds 1 to 30. The same deck gives 5.44 % on the first cut, against 5.7 % measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - predicted frequency sigma/mean
     - 1.77 % (source 1.36 %, sink 2.59 %)
     - mismatch DC deck, tt, 30 seeds
   * - vtoi_headroom (XMVI drain, at least 0.75 V)
     - 0.728 V
     - vtoi_dc, ss_cold
   * - mux_settle (at most 160 ns), XMVI 1044/0.5
     - 348.7 ns
     - mux_settle, ff, 1.62 V, 85 C
   * - mux_settle, XMVI 120/0.5
     - 167.8 ns
     - mux_settle, ff, 1.62 V, 85 C
   * - vtoi_linearity (at most 1.1), XMVI 120/0.5
     - 1.127
     - vtoi_dc, ff_cold
   * - stage source vsd with XMBC at 12 fingers
     - 0.128 V (Vdsat 0.16 to 0.22 V)
     - vtoi_dc, ss_cold

Result
------

Not buildable. The 0.5 um lvt pfet has about 85 mV more threshold than the 0.35 um one (0.667 against 0.584 V at ss_cold), which takes the V-to-I drain below its limit. A V-to-I wide enough for the linearity at 8.7 times the current loads VCTRL past the mux settling limit, and a narrow one fails the linearity. Cutting the cascode bias current without resizing its diode pushes the stage sources into triode.
