Design review
=============

The plan was reviewed against the specification before design work started. Each row below is a case that failed in the plan as first written, with the fix that was adopted and the bench, run or test that now covers it. A second review added the cases marked R2, a review of the first cut the cases marked R3, and a review of the second bias plan before it was built the cases marked R4.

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
     - The sweep bench at the five CI corners, and the crossings (ff with 1.62 V and ss with 1.98 V, both temperatures, and passives against transistors), run once on the final design and recorded in the README.
   * - 2
     - Test mode at the top band on a slow die. No sky130_fd_sc_hd flip-flop toggles above about 0.9 GHz at ss_n40C_1v60, while the VCO reaches about 1 GHz.
     - high
     - A TSPC divide-by-two prescaler of kit devices ahead of the logic, so the logic sees at most 0.8 GHz. The flow times ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95.
     - The flow rows flow_setup and flow_hold, timed at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with CKT at half of 1.03 and 1.6 GHz plus 10 %, and the project row prescaler_ratio at BAND 7 and VTEST 1.1 V at every corner.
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
     - The latches were half as strong as the stage switches in the first cut and 0.45 of them in the first drawn core, and S9 set them since. At 0.4 the drawn core held the static state at ss_hot and ff_hot, and at 0.5 the top band at ss_cold fell below 750 MHz. At 0.3 of the switches the first cut held the static state for the whole 130 ns run of the start_static bench at tt (``signoff sim``, schematic), in BAND 0 and BAND 7. At ss_hot and ff_hot with VTUNE 0.9 V the drawn core holds the static state, since hot and at the larger stage current each high output's pmos switch outholds the n latch (scratch copies of the start_static bench and scratch whole-VCO decks). None of the EN steps and supply ramps that were run reached that state.
     - The start_static bench and the project's row startup_static: EN high, ring nodes set to the static state (alternating levels, and every node at mid-supply), VTUNE 0.7 V only, where the stage current is least, BAND 0 and 7, at every corner, oscillating within 100 ns.
   * - R2.3
     - Averaging repeated test windows on a synchronous tester gains nothing, because each repeat restarts the dividers at the same phase. A linear BAND 0 then reads a KVCO max/min of 1.5.
     - medium
     - The tester steps the delay from REFCLK to TEST_EN evenly across one 40 ns REFCLK period between repeats, then averages.
     - The logic bench around the model: averages of 16 stepped repeats at 12 frequencies with the testbench's own repeat timing, each checked against 0.1 count (one is a listed miss), and the KVCO max/min of a band of constant KVCO, within 5 % of 1.0.
   * - R3.1
     - Frequency spread from mismatch. The first cut's 30 quad samples at tt (BAND 5, VTUNE 0.93 V) ran from 556 to 726 MHz, a sigma of 5.7 %. vtoi_dc with 30 samples put 6.9 % on a sink finger's current and 5.3 % on a source finger's, from the chain of small mirrors between IBIAS and the stages. At 3 sigma such a die loses band coverage.
     - high
     - The V-to-I drives the four-finger stage mirror diode directly, so the one-finger diode, the 1:4 copy and the nmos mirror are gone. The sinks and the VBN diode are nfet_01v8 of 1.75/0.7 um fingers and the sink chain has eight fingers. The sign-off run reads 1.81 %, so the target of 1.5 % is not met: three attempts and the analysis of the limit are in the three freq_spread attempt records (*freq_spread, attempt 1* to *attempt 3*, the last with the section *Why 1.5 % is out of reach here*), and the row stands in signoff/pending with its best figure.
     - Project rows freq_spread (run.freq_mhz, 30 samples at tt, sigma/mean at most 0.015), band_low_3sigma (478 MHz) and band_high_3sigma (785 MHz).
   * - R3.2
     - Quadrature measured off 625 MHz. The quad samples measured anywhere from 556 to 726 MHz, and the push bench's band search landed at 646 MHz at ss with low passives, because it read an eight-edge estimate 32 ns after EN.
     - high
     - Each quad sample tunes itself to 625 MHz by a secant search over VTUNE and one neighbouring band inside the deck, and the push bench searches on settled frequencies before its supply runs.
     - Project rows quad_frequency (every sample) and push_frequency (every corner), 615 to 635 MHz.
   * - R3.3
     - Supply current margin. push.idd_ma was 3.76 mA at tt against 4 mA, and vtoi drew 395 uA. Each femtofarad of wire on a ring node costs about 9 uA at 625 MHz once the core is drawn.
     - medium
     - The bias overhead fell from 395 to about 330 uA at VTUNE 0.9 V (tt). The drawn core's parasitics, the stage switches and the latches were cut back, so the extracted core reads 3.79 mA at tt, 5.3 % under the limit.
     - supply_current on the extracted core.
   * - R3.4
     - Phase noise. The estimate was -81.2 dBc/Hz at tt, with nearly all of the stage current noise from the mirror chain, multiplied by the 1:56 mirror gain.
     - medium (stretch)
     - Same repair as R3.1. The README gives the new estimate and its three largest contributors.
     - The noise bench and a ``.noise`` device summary of its replica.
   * - R3.5
     - Crossings. At ff with 1.62 V, ss with 1.98 V and with passives against transistors the first cut held every row with margins near 6 %.
     - medium
     - Rerun after the repairs on a scratch configuration; a case that misses stays as a row or in signoff/pending.
     - The crossing runs recorded in the README.
   * - R3.6
     - The prescaler was run only at BAND 4 at tt, while the tester reads every band and BAND 7 at 1.1 V reaches about 1.4 GHz at ff_hot.
     - medium
     - A short bench in CI.
     - The prescale bench and the project row prescaler_ratio (1.999 to 2.001 at every corner).
   * - R3.7
     - Tester averaging with the first test logic. With CKT starting at the first VCO edge after TEST_EN and the TEST_EN delay stepped evenly across one REFCLK period, 16 repeats averaged 48.0 counts at 606.25 MHz (expected 48.5), because the divide-by-four was released from the REFCLK-synchronised reset and its phase at the window opening spanned one CKT period of its four.
     - high
     - The divide-by-four leaves reset through its own two-flop synchroniser on CKT, which TEST_EN clears, so its phase follows the TEST_EN delay. The SDC times that synchronised reset as recovery and removal at the full CKT rate.
     - The logic bench's averaging checks (R2.3) and the flow rows.
   * - R3.8
     - CI wall time is set by the longest single deck: the sweep at ff_cold ran for more than 21 minutes.
     - medium
     - Every frequency run stops as soon as two eight-period averages agree within 0.1 % (ngspice stop and resume), the slow bands take a 50 ps step, and the benches simulate the extracted core with its parallel fingers merged (about seven times faster than one device per finger, within 0.2 % in frequency). The model bench runs each band in its own process, started only while a core is idle, and the cascode bias recovers from the start kick within about two windows.
     - CI under 30 minutes on 8 cores and under 200 CPU-minutes with the model bench. The datasheet records each bench's CPU per corner.
   * - R4.1
     - Headroom of the second bias plan (the V-to-I straight into an eight-finger diode of 7/0.5 um fingers). The 0.5 um lvt pfet has about 85 mV more threshold than the 0.35 um one, so the V-to-I drain fell to 0.728 V at ss_cold and VTUNE 1.1 V (limit 0.75 V, first cut 0.842 V).
     - high
     - The stage finger stays 5/0.35 um, and the diode is fed straight at the first cut's diode current. vtoi_headroom is 0.82 V at ss_cold.
     - vtoi_dc at every corner (vtoi_headroom).
   * - R4.2
     - Cutting the cascode bias copy from 36 to 12 fingers with its diode unchanged left the stage sources at 0.128 V vsd at ss_cold against a Vdsat of 0.16 to 0.22 V, and the linearity fell to 1.099 at ss_hot.
     - high
     - The copy was built with 18 fingers (60 uA) and its diode narrowed in proportion (22.5/2 um), so the vsd stays near 0.23 V at ss_cold and 0.27 V at tt. Both were later doubled together (36 fingers, 120 uA, 45/2 um), which keeps the same current density and so the same vsd, for faster settling (R4.5).
     - vtoi_dc at every corner (vtoi_linearity), and since the stage lost its cascode the headroom bench (the source's vsd in the running ring).
   * - R4.3
     - No V-to-I width works at 8.7 times the current: mux_settle read 348.7 ns with XMVI 1044/0.5 um and 167.8 ns with 120/0.5 um at ff, 1.62 V, 85 C (limit 160 ns), and the narrow one gave a linearity of 1.127 at ff_cold.
     - high
     - The V-to-I carries the first cut's diode current (about 4.35 times its old current) and is 136/0.35 um, short for a lower threshold and less gate.
     - mux_settle and vtoi_dc at every corner and at the crossings.
   * - R4.4
     - Start-up from the supply ramp at ss_cold took 75.8 ns with the wide V-to-I, whose 2 pF gate recovers through the 10 kohm loop filter in about 120 ns.
     - medium
     - Same fix as R4.3.
     - The start bench at every corner.
   * - R4.5
     - Settling after EN at ss_cold: the eight-cycle frequency error was -0.38 % at EN + 30 ns and -0.09 % at EN + 50 ns, so slow-corner points need an extra eight-period window.
     - medium
     - Every frequency run stops only when two eight-period averages agree within 0.1 %. The cascode bias copy was raised from 60 to 120 uA once the model bench made CI time the binding cost, so that VBPC recovers about twice as fast from the start kick.
     - The sweep's stop rule and its CPU time per corner.
   * - R4.6
     - The planned chain gave 1.77 % in a mismatch DC deck that reads 5.44 % on the first cut (5.7 % measured), so the plan's discount of 0.78 does not hold and 1.5 % was not reachable with it.
     - medium
     - The sink chain was made standard-threshold and eight fingers long. The row stays open with its best figure and three recorded attempts.
     - freq_spread (run bench, 30 samples at tt).
   * - R4.7
     - vtoi_dc and mux_settle modelled the stage with the old sink fingers, and vtoi_dc read a node that the plan removes.
     - low
     - Both benches changed with the circuit: standard-threshold 1.75/0.7 um sink probes and the V-to-I drain read at VBP.
     - vtoi_dc and mux_settle at tt.

Margin of the drawn core
------------------------

The drawn core met every row at the five corners, but with thin margins: BAND 7 at VTUNE 1.1 V read 754.1 MHz at ss_cold, the supply current at 625 MHz 3.86 mA at tt, and kvco_ratio 2.07 at ss with low passives, 1.62 V and -40 C. The budgets below were taken before the stage was changed, the plan that followed from them (S1 to S6) was read by a reviewer who had no part in it, and the reviewer's findings (V1 to V8) changed the design before it was built.

Node capacitance
~~~~~~~~~~~~~~~~

One ring node (P1) at BAND 7, from Magic's extraction of the drawn core (every capacitor on the net, ``make layout``) and from the device capacitances of a ``.op`` of the whole VCO at tt with the schematic core (``signoff sim`` of a scratch deck, every ring node at the static state of 0.84 V). The bank in its off state is each bit's MIM capacitor in series with its switched plate, whose wiring and switch junction come from the same extraction and operating point.

.. list-table:: Capacitance of one ring node at BAND 7, tt, in fF
   :header-rows: 1

   * - Part
     - Before
     - Built
   * - wiring (extraction)
     - 49.3
     - 28.7
   * - next stage's switch gates, pmos and nmos
     - 37.6
     - 32.9
   * - latch gates of the other half
     - 16.8
     - 14.7
   * - own switch and latch drains, junction and gate-drain
     - 18.4
     - 16.1
   * - bank in its off state, three bits
     - 18.6
     - 29.0
   * - clock buffer input (or its dummy)
     - 5.0
     - 5.0
   * - reset switches
     - 0.5
     - 0.5
   * - total, C7
     - 146
     - 127
   * - bank switched in (BAND 0)
     - 197 (3.6 um units)
     - 224 (3.7 um units)

Before the change the wiring was a third of C7 and the switch gates a quarter. At 625 MHz each femtofarad on the eight nodes costs about 9 uA of supply. The redrawn core moved the reset switches and dummy buffer inputs under the MIM columns, which put 3 to 4 fF more wiring on each switched plate, so the bank's off state grew by 10 fF and takes back part of the wiring cut. The next redraw of the bank should start there.

Stage operating point
~~~~~~~~~~~~~~~~~~~~~

Whole VCO at BAND 7 and VTUNE 1.1 V with the extracted core, stage 2 over its last period. The source is read at the middle of the rising edge of P2, which it sets, and the P sink at the middle of the falling edge, each against the saturation voltage of a replica finger on the running VBP or VBN. The rows before the change are from a scratch deck that also saved the node between source and cascode (``signoff sim``), and the built and resized rows from the headroom bench (``signoff sim signoff/diaring.toml headroom --corner CORNER``), which is the project row stage_headroom. The resized stage is described under *Resized stage* below.

.. list-table:: Stage headroom at the middle of each edge, in mV
   :header-rows: 1

   * - Corner
     - Design
     - Source vsd
     - Cascode vsd
     - Source Vdsat
     - Sink vds
     - Sink Vdsat
   * - tt
     - before
     - 126
     - 107
     - 280
     - 290
     - 251
   * - ss_cold
     - before
     - 86
     - 57
     - 199
     - 220
     - 186
   * - ff_hot
     - before
     - 160
     - 181
     - 378
     - 324
     - 320
   * - tt
     - built
     - 261
     - no cascode
     - 273
     - 248
     - 251
   * - ss_hot
     - built
     - 189
     - no cascode
     - 292
     - 197
     - 285
   * - ss_cold
     - built
     - 167
     - no cascode
     - 193
     - 186
     - 187
   * - ff_hot
     - built
     - 341
     - no cascode
     - 370
     - 299
     - 317
   * - ff_cold
     - built
     - 351
     - no cascode
     - 244
     - 334
     - 208
   * - tt
     - resized
     - 330
     - no cascode
     - 252
     - 317
     - 235
   * - ss_hot
     - resized
     - 242
     - no cascode
     - 270
     - 245
     - 266
   * - ss_cold
     - resized
     - 210
     - no cascode
     - 178
     - 251
     - 174
   * - ff_hot
     - resized
     - 445
     - no cascode
     - 342
     - 371
     - 297
   * - ff_cold
     - resized
     - 431
     - no cascode
     - 226
     - 402
     - 194

Before the change the source sat at 0.42 to 0.45 of its saturation voltage at the middle of its edge at every corner, and its cascode, on a bias that does not follow VTUNE, acted as a fixed resistor in series. As the stage current rose with VTUNE that resistor took a growing share of the edge, so the top of every band compressed, and the frequency followed VDD through the rail.

Plan and review
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding
     - Severity
     - Change
     - Covered by
   * - S1
     - The stage cascode sits in triode at every corner (above) and does not follow VTUNE, which compresses the top band (kvco_ratio 1.79 at ss_cold, 2.07 at the 1.62 V crossing).
     - high
     - The stage source lost its cascode, so the rail is fed by one device on VBP, which does follow VTUNE. The mirror input and the sink copy keep theirs (*Design failures*, "Input cascode taken out with the stage cascode").
     - kvco_ratio at every corner and at the crossings.
   * - S2
     - The falling edge set the top band at ss_cold (VBN at VDD lifted BAND 7 at 1.1 V from 755 to 996 MHz).
     - high
     - 48 source fingers against 56 sink fingers per half (7/6).
     - stage_headroom, the sweep.
   * - S3
     - With VBPC off the stages, a 120 uA cascode bias is no longer needed to recover VBPC after the start kick.
     - medium
     - The cascode bias copy and its diode were cut to a third together (40 uA), which keeps VBPC's level and saves 80 uA.
     - supply_margin, vtoi_dc at every corner, start.
   * - S4
     - The switch gates are a quarter of C7.
     - medium
     - Switches and latches at 0.875 of their size, the latch keeping 0.45 of the switch.
     - startup_static, the sweep.
   * - S5
     - The wiring is a third of C7.
     - medium
     - The core was redrawn with the ring lanes over the stages' switch rows, the sinks in eight rows and the node devices under the MIM columns: 28.4 to 29.4 fF a node.
     - ring_core.wiring_fF, ring_quadrature, the sweep.
   * - S6
     - With a lighter node the bands move up and the bank ratio grows.
     - medium
     - The bank unit was set last from the sweep of the redrawn core (3.7 um).
     - band_low_3sigma and band_high_3sigma.
   * - S7
     - Without the cascode, KVCO has room, so the V-to-I's weak inversion at VTUNE 0.7 V when cold (vtoi_linearity 1.101 at the crossing ss, 1.98 V, -40 C) no longer needs to offset the stage's compression.
     - medium
     - The pedestal of the crossing_vtoi_linearity attempt records (2 fingers on the V-to-I's source, XMFIX 8 fingers) was built.
     - vtoi_linearity at every corner and at the crossings, mux_settle.
   * - V1
     - Review: pushing at ss_cold read 512.3 MHz/V (limit 500) on S1 to S4, because a short lvt finger's current follows its drain voltage (0.74 and 1.67 times its diode's current at 133 mV and 0.9 V of vsd).
     - high
     - The stage source, the mirror diode and the sink copy use 7.15/0.5 um fingers at the same W/L: 460 MHz/V at ss_cold (sign-off run of ``.ci/run`` on a clean clone of 20b6f1c).
     - pushing at every corner and at the crossings.
   * - V2
     - Review: BAND 7 at 1.1 V fell to 717.2 MHz at ss_cold before the wiring cut (band_high at 750 MHz missed), and the range ratio to 1.577 against the 1.642 that the 3 sigma rows need.
     - high
     - The redrawn core (S5), the longer fingers and the 3.7 um bank: 776.8 MHz at ss_cold and 449.8 MHz at ff_hot, a ratio of 1.727 (the same sign-off run). band_high_3sigma stays open with three attempts on this stage.
     - band_high, band_high_3sigma.
   * - V3
     - Review: stage_headroom reads 0.687 at ss_hot, a CI corner that the plan's table left out.
     - high
     - All five corners are in the table above. The built stage reads 0.646 at ss_hot (the same sign-off run), and the row stands in signoff/pending with three attempts.
     - stage_headroom.
   * - V4
     - Review: the row samples one instant per edge and passes at ss_cold although the source delivers little of its edge charge above its saturation voltage there; a whole-edge figure (charge-weighted, at least 1.0) would say more.
     - high
     - Open. The row is kept as defined while it is unmet, and a whole-edge figure is the next step (stage_headroom attempt records).
     - stage_headroom.
   * - V5
     - Review: with the diode cascoded at 0.23 to 0.25 V and the uncascoded source delivering its charge at 0.13 to 0.26 V, the copy ratio is set by the rail waveform, hence by VDD, rather than by the finger count.
     - medium
     - Same as V1. The longer fingers make the ratio follow the rail less.
     - pushing.
   * - V6
     - Review: the 7/6 sink ratio can not balance across corners, since the weaker device changes from the source at ss_cold to the sink at ff_hot.
     - medium
     - Kept, since it gave the highest top band at ss_cold for the supply current. The built stage is within 13 % of balance at every corner but ss_hot (table above).
     - stage_headroom.
   * - V7
     - Review: with the probes' cascodes gone, vtoi_dc's source vsd printed a constant 0.3 V, and R4.2 still cited it.
     - low
     - The figure was dropped. R4.2's stage vsd is now read by the headroom bench.
     - vtoi_dc, headroom.
   * - V8
     - Review: the headroom bench costs about 2.6 CPU-minutes over five corners with no saving named.
     - low
     - The model bench stops at the first band over the model_agreement limit, which cuts its planted fault's rerun, and the quadrature run takes its 10 ps step only over its windows (about 5 CPU-minutes of the 30 samples).
     - ci_cpu_time.

The reviewer also found sound: the 40 uA VBPC bias (within 1.2 mV 8 ns after EN at ss_cold and ss_hot, 0.4 mV 15 ns after the supply ramp at ff_hot), start-up from EN and the ramp at every corner, the static-state start at VTUNE 0.7 V with the latch at 0.45 of the smaller switch, the kvco figures of S1, the tuning port (the mean of the source and sink paths 29 to 33 MHz at ss_cold and VTUNE 0.7 V in a static ``.ac``, before the fingers were lengthened) and the node-capacitance arithmetic.

Resized stage
~~~~~~~~~~~~~

The built stage missed stage_headroom at ss_hot (0.646), where the rail sat at 1.53 V on average and the sink node at 46 mV over a period (headroom bench at ss_hot), so the stage current was set by the switches rather than by the source and sinks. Scratch copies of the headroom deck on the extracted core, with device sizes edited in the merged netlist, showed that wider bias devices hardly move the row and that stronger switches do (stage_headroom attempt records). The stage was resized as in the table, the mirror input widened so that the stage current fell by a sixth, and the sink copy's cascode brought to the input cascode's current density, which keeps vtoi_linearity (*Design failures*).

.. list-table:: Stage devices, one half, W in um at L 0.15 um unless given
   :header-rows: 1

   * - Device
     - Built
     - Resized
   * - pmos switch
     - 28, 8 fingers
     - 36.4, 12 fingers
   * - nmos switch
     - 9.8, standard threshold
     - 11.76, low threshold
   * - pmos latch
     - 12.6
     - 8.82
   * - nmos latch
     - 4.41, standard threshold
     - 4.41, low threshold
   * - mirror input (V-to-I)
     - 28.6 at L 0.5, 12:1 to the source
     - 34.32 at L 0.5, 10:1 to the source
   * - sink copy's cascode (V-to-I)
     - 40 at L 0.35
     - 33.36 at L 0.35, the input cascode's density

At the static state of 0.78 V (``.op`` of the whole VCO at tt, BAND 7 and VTUNE 1.1 V, schematic core, a scratch deck) the next stage's switch gates put 42.0 fF on a ring node (33.8 fF pmos and 8.2 fF nmos), against 32.9 fF before, and the latch gates 11.2 fF against 14.7 fF. The wiring of the eight nodes reads 30.4 to 31.8 fF in the extraction (``make layout``). The drains and the bank's off state were not recomputed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding
     - Severity
     - Change
     - Covered by
   * - S8
     - At ss_hot the standard-threshold switches draw the edge charge from the rail and the sink node about as fast as the source and sinks replace it (stage_headroom 0.646).
     - high
     - Stronger switches, the nmos ones on the low-threshold device so that their gates grow less, and 10:1 in the mirror, which lowers the stage current that the switches must pass.
     - stage_headroom at every corner and at the crossings.
   * - S9
     - With stronger switches, latches weaker than 0.45 of the switch left the ring in its static state at tt, ss_hot and ff_hot (*Design failures*).
     - high
     - The nmos latch on the low-threshold device at its former size, and the pmos latch at 0.24 of its switch.
     - startup_static (VTUNE 0.7 V) at every corner and at the crossings.
   * - S10
     - With eight pmos switch fingers the redrawn stage read 0.65 degree of ring_quadrature at ff_hot.
     - medium
     - Twelve fingers of 3.03 um.
     - ring_quadrature.
   * - W1
     - Review: freq_spread reads 1.667 % at tt (1.323 % before, and 1.508 % for the new stage with the 12:1 mirror), over the 1.5 % that the 3 sigma rows assume.
     - high
     - Open. A rerun with one device type's mismatch removed at a time (15 samples of the run bench at tt, scratch copies of the sample decks) puts 1.49 % of 1.72 % in the low-threshold pmos devices, mainly the mirror input against the stage sources, since the resized stage follows its source current more closely. Longer source and mirror fingers (10.01/0.7 um) quadruple the gate on VBP, which the tuning port can not take. freq_spread stands in signoff/pending (freq_spread attempt records).
     - freq_spread.
   * - W2
     - Review: stage_headroom reads 0.768 at ff, 1.62 V and 85 C, a crossing.
     - medium
     - The crossings were rerun on the resized stage (README): 0.767 at that crossing (0.52 before) and at least 0.946 at the other five. The miss stands in signoff/pending.
     - stage_headroom at the crossings.
   * - W3
     - Review: the start from the static state rests on the nmos latch alone, and was run at two corners.
     - medium
     - start_static (VTUNE 0.7 V) at the five corners reads 12.0 to 32.5 ns (``signoff sim signoff/diaring.toml start_static --corner CORNER``), and at ss_hot 8 mismatch samples read 19.1 to 26.9 ns (the reviewer's run).
     - startup_static (VTUNE 0.7 V).
   * - W4
     - Review: the supply current at 625 MHz is 2.4 % inside supply_margin, and about 1 % more frequency moves the push bench's point into BAND 4, which costs about 0.35 mA.
     - medium
     - Kept, and stated in *Design failures*. Five 7.15 um mirror fingers (9.6:1) were not taken for that reason.
     - supply_margin.
   * - W5
     - Review: vtoi_headroom at ss with low passives, 1.62 V and -40 C now reads 0.7502 V against 0.75 V.
     - low
     - Met with 0.2 mV to spare, and stated with the crossings.
     - vtoi_headroom at the crossings.
   * - W6
     - Review: the mirror input's 8.58 um fingers differ from the source's 7.15 um ones, and several comments still gave the old ratios.
     - low
     - Both widths are in one model bin. The comments were corrected.
     - vtoi_dc, the sweep at every corner.

The reviewer found the resized stage's headroom met at ss_hot (0.890 on its own clone), pushing lower (376.5 MHz/V at ss_cold against 460.1) and the static-state start at VTUNE 0.7 V sound at ss_hot with mismatch.


Power-down and the drawn bias blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

EN low used to stop the ring and the sinks while the IBIAS copies and the V-to-I kept running (0.40 mA at tt). It now powers the VCO down. The copies are cut at their drains and keep their gates on the IBIAS diode, the V-to-I and the pedestal share a foot switch under the degeneration, VBP and VBPC are pulled to VDD and VBN to VSS, and a pulse from EN's rising edge switches extra IBIAS copies onto VBP and VBPC and a pmos onto VBN for about 5 ns. The mirror input and the sink copy were refingered to one finger width (6 and 10 fingers of 5.72/0.5 um, the same total widths) so that they interleave in the drawn vtoi, and vtoi and tune_mux were drawn and put into every whole-VCO bench. A reviewer who had no part in the change read it against the specification and the plan, ran the standby, start, vtoi_dc, tune, noise and mux_settle benches at the five corners on its own run folders, with probes of the bias lines and what-ifs on scratch copies of the netlists, and reported the findings P1 to P4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding
     - Severity
     - Change
     - Covered by
   * - P1
     - mux_settle read 191.6 to 195.8 ns at the five corners against 160 ns, with a charge-return device on VCTRL (an nfet of 8/4 um whose drain and source followed EN) and the drawn vtoi's wiring on VCTRL. Without the device it read 167.8 ns at tt, and 150.3 ns with the extra VCTRL wiring also removed.
     - high
     - The device left VCTRL. The same nfet (7/4 um) now sits in tune_mux with its gate on VTUNE, the loop filter's side, where it adds nothing to the charge that VCTRL moves at TEST_EN's edges, and leaves VTUNE within 2.9 mV of its level after EN rises (*Design failures*). The select inverter of tune_mux was made four times stronger, since both paths conduct until test_enb switches. mux_settle reads 153.3 ns at ss_hot and 154.2 ns at ff_cold (``signoff sim signoff/diaring.toml mux_settle --corner CORNER``).
     - mux_settle at every corner.
   * - P2
     - With TEST_EN high and EN low the prescaler's clock stops high, its dynamic nodes drift, and the supply draws 71.6 uA at ff_hot (71.3 uA in the prescaler), which the standby bench did not see with TEST_EN low.
     - medium
     - The prescaler runs on TEST_EN and EN together, so CKT is low and the prescaler static while EN is low. The standby bench takes the larger current of a run with TEST_EN low and one with TEST_EN high (7.3 uA at ff_hot).
     - standby_current at every corner.
   * - P3
     - BAND 7 at VTUNE 1.1 V at ss_cold fell from 776.1 to 769.1 MHz with VTUNE held stiff: 4.2 MHz from the 5.72 um mirror fingers, which carry a little more current per um than the 8.58 um ones against the 7.15 um stage sources, and 2.0 MHz from the foot switch.
     - medium
     - The foot switch was doubled to 48 um (about 20 ohm). The finger width was kept for the interleaving. band_high_3sigma stands in signoff/pending with the new figure, and band_high keeps its margin.
     - band_high, band_high_3sigma.
   * - P4
     - The worst start-up corner is ff_cold (84.1 ns, the supply-ramp case), not ff_hot.
     - low
     - The ramp cases were set by VTUNE, which the bench held at 0.9 V while VDD was 0 V, so the mux's pmos junctions clamped it (0.64 V at ss_cold) and the loop filter returned it over hundreds of ns; ss_cold then never settled in the run. The loop filter now holds its charge through the ramp (*Design failures*).
     - startup at every corner.

The reviewer also found sound: the standby current at the five corners with TEST_EN low (0.0003 to 5.16 uA, none of it drifting over 5 us at ff_hot), vtoi_headroom 0.777 V at ss_cold and vtoi_linearity at most 1.069, tune_bandwidth 18.3 to 25.5 MHz, the phase-noise estimate unchanged (-82.3 dBc/Hz at tt), the start-up pulse at the five corners (4.7 to 7.75 ns, VBP at most 0.17 V under its final level and VBN at most 0.1 V over, no pulse left on and no latched ring), and short EN-low pulses of 2 to 20 ns at ss_hot, after which the ring restarted within 26 to 41 ns.
