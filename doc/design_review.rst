Design review
=============

The plan was reviewed against the specification before design work started. Each row below is a case that failed in the plan as first written, with the fix that was adopted and the bench, run or test that now covers it. A second review added the cases marked R2. Rows whose cover is still to be built say so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band coverage at the supply crossings. Stage current does not follow VDD, so f falls as 1/VDD and the extremes sit at ff with 1.62 V and ss with 1.98 V, which the CI corners do not reach. The first budget left BAND 0 at 578 MHz and BAND 7 at 736 MHz there.
     - high
     - Bank of 4 um MIM units, a V-to-I fine ratio of 1.33 or more at every corner, and stage switches strong enough that the sources and sinks set the edges, so that the frequency follows the stage current across each band.
     - The sweep bench at the five CI corners. The crossings (ff with 1.62 V and ss with 1.98 V, both temperatures) are not run yet and stand in signoff/pending.
   * - 2
     - Test mode at the top band on a slow die. No sky130_fd_sc_hd flip-flop toggles above about 0.9 GHz at ss_n40C_1v60, while the VCO reaches about 1 GHz.
     - high
     - A TSPC divide-by-two prescaler of kit devices ahead of the logic, so the logic sees at most 0.8 GHz. The flow times ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95.
     - The flow rows flow_setup and flow_hold (not built yet), and the prescaler at BAND 7 and VTEST 1.1 V at ss_cold and ff with 1.62 V (prescaler block runs).
   * - 3
     - V-to-I headroom at ss_cold, 1.62 V, VTUNE 1.1 V. A standard pfet_01v8 mirror diode leaves the degenerated device's drain at 0.34 V, so it enters triode and KVCO collapses at the top of the band.
     - high
     - Every PMOS in the bias path is pfet_01v8_lvt, with a separately biased low-voltage cascode.
     - The vtoi_dc bench (least drain-source voltage of the lvt device, spread of dIs/dVTUNE) and kvco_ratio at ss_cold.
   * - 4
     - TEST_EN rising at ss_cold with VTUNE 0.7 V and VTEST 1.1 V. Standard-threshold transmission gates are both off above about 0.85 V, so VCTRL crawls and the count reads about 19 low.
     - high
     - The mux uses nfet_01v8_lvt and pfet_01v8_lvt, sized at its weakest point near 0.9 V at ss_cold.
     - The mux_settle bench (settling time to 1 mV, largest on resistance) at every corner.
   * - 5
     - Quadrature error with 30 mismatch samples. The budget gave the whole sigma to the ring, while a near-minimum first buffer inverter adds about 0.9 degree per output. Reset switches on P1 and N1 alone added about 0.4 degree of systematic error.
     - high
     - Ring sigma 0.7 degree, buffers 0.5 degree per pair, first buffer inverter sized for 7 mV of trip-point sigma and counted in C7, the same reset switch on every node.
     - The quad bench prints error_deg at the CK pins and ring_error_deg at P1, P3, N1 and N3.
   * - 6
     - Signed figures. df/dVDD is negative, so a signed pushing figure meets a lone maximum only by its sign, and a signed worst quadrature error hides a large negative pair.
     - medium
     - pushing_mhz_per_v and error_deg are magnitudes.
     - tests/test_measure.py: slopes of +300 and -300 MHz/V both give 300, unequal pair errors in both orders give the largest magnitude, and a missing or garbled table fails.
   * - 7
     - CI time. The first bench budgets added up to more than 210 CPU-minutes.
     - medium
     - Frequency runs start from the EN reset state and average eight periods, faults aim at short rows.
     - The CPU time of each bench is recorded in the README's results table.
   * - 8
     - The layout order 1, 4, 2, 3 was said to give equal links. It gives links of 2, 1, 2 and 1 pitches.
     - low
     - Each 90 degree interval holds one odd and one even stage, so every interval has the same wire.
     - The quad bench on the extracted core, once ring_core is drawn.
   * - R2.1
     - Frequency averaged while the bias is still starting. With a 5 ns settling time constant a BAND 0 point of 520 MHz reads 488 MHz, so band_low can pass falsely and the model agreement hides it.
     - high
     - Every frequency figure averages eight periods only from 30 ns after EN rises (or the supply reaches 90 %), and only once two successive eight-period averages agree within 0.1 %. A run that never settles gives no figure. The first cut showed the case: in a 200 ns run of the run deck at tt (schematic) its bias lines crept for 100 ns after EN. The bias was made to settle within about 40 ns.
     - measure.waveform.settled_period, used by every frequency bench, and its tests (a period that decays to its final value is read within 0.1 %, one that never settles fails).
   * - R2.2
     - The ring can hold its static state (each stage's two outputs equal) with EN high, because a supply ramp gives no reset kick and only latches strong enough can break it. Every other run starts from the EN kick.
     - high
     - The latches are half as strong as the stage switches. At 0.3 of the switches the first cut held the static state for the whole 130 ns run of the start_static bench at tt (``signoff sim``, schematic), in BAND 0 and BAND 7.
     - The start_static bench and the project's row startup_static: EN high, ring nodes set to the static state (alternating levels, and every node at mid-supply), VTUNE 0.7 V, BAND 0 and 7, at every corner, oscillating within 100 ns.
   * - R2.3
     - Averaging repeated test windows on a synchronous tester gains nothing, because each repeat restarts the dividers at the same phase. A linear BAND 0 then reads a KVCO max/min of 1.5.
     - medium
     - The tester steps the delay from REFCLK to TEST_EN evenly across one 40 ns REFCLK period between repeats, then averages.
     - The logic bench around the model, not built yet (listed in signoff/pending).
