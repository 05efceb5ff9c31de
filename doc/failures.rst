Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that was made. Every figure is from the schematic. Unless an entry names another run, it was made by ``signoff sim signoff/diaring.toml BENCH --corner CORNER`` with the bench and corner that the entry names. The trial runs were the same decks run in ngspice with the device sizes edited in a copy of the run folder, and the probe runs were the run deck with its control block replaced to save inner nodes, both at the corner named.

Ring dead after EN rises
------------------------

The first cut gated VBP and VBPC with EN as well as VBN. The pmos bias lines carry about 4.5 pF of stage gate load, and the mirror diode took more than 40 ns to pull them back from VDD, so the run bench at tt saw no edge in the averaging window. EN now gates only the sink bias (VBN), which settles within about 20 ns, and the pmos bias stays at its operating point while EN is low.

Reset fought the stage current while EN was low
-----------------------------------------------

With the pmos bias left on and only the sinks off, the reset switch on P1 pulled against the stage's pull-up. A probe run of the run deck at tt with EN held low showed about 0.2 mA flowing although the pin table asks for zero stage current. A header switch in each stage stopped the current but left P1 and N1 both near 0.2 V, because the shared sink joined the two outputs of stage 1 through its input and latch transistors. Each half of a stage now has its own sink, and EN low holds P1 and P3 low and the other six nodes high. Every node held low then has both of its pull-ups off, so the reset draws only leakage (about 50 nA through a stage source at tt), and stages 1 and 3 start from a differential state.

Frequency drifted for 100 ns after EN
-------------------------------------

Two bias lines recovered slowly from the kick that the stage sources give when they start. The cascode bias VBPC was made by 13 uA into a long pmos diode, about 10 kohm against 2.3 pF of cascode gates, and the cascode sources fall by about 0.25 V at the start, which pulled VBPC down by 70 mV. VBP was set by a single 5 um mirror finger against more than 200 stage fingers. In a 200 ns probe run of the run deck at tt the frequency crept by 0.4 % over 100 ns, and the push bench at tt found no pair of eight-period averages that agreed within 0.1 % in its 80 ns runs. A decoupling capacitor on VBPC reduced the kick but lengthened the recovery, and was removed. The VBPC branch now runs at six times the pin current, and VBP is set by a four-finger diode fed with four times the V-to-I current, so both lines recover within 30 ns and the frequency settles within 0.1 % about 40 ns after EN.

Test-mode exit disturbed the loop filter
----------------------------------------

Feeding the four-finger diode straight from a V-to-I device four times wider put 2 pF of gate on VCTRL. When TEST_EN falls, that gate charge is shared with the 10 pF loop filter, and the mux_settle bench at tt read 250 ns for VCTRL to return within 1 mV (the row allows 160 ns). Shorter devices of the same current (L = 0.35 um and 0.3 um) settled in 210 and 195 ns and lost gm R. The V-to-I device is back to 120 um and drives a one-finger diode, and a 1:4 pmos copy through an nmos mirror feeds the VBP diode. The mux_settle bench now reads 146 ns at tt and 150 ns at worst (ss_hot).

Noise analysis gave no data
---------------------------

With ``.save`` lines in the deck, ngspice kept no noise vectors and aborted the analysis. The noise deck issues ``save all`` before its ``noise`` commands. Its input source is a replica VTUNE source of its own with an AC value, since the loop-filter source has none. Reading ``onoise_spectrum[0]`` then failed, because a one-point analysis gives a scalar, so the deck reads ``onoise_spectrum`` itself.

Static-start deck compared strings as vectors
---------------------------------------------

``if $state eq middle`` made ngspice look for vectors named ``alternate`` and ``middle``. The loop now runs over numbers and sets the file name with ``set``.

Lvt header at minimum length
----------------------------

A pfet_01v8_lvt header of L = 0.15 um had no model bin (the lvt pmos starts at 0.35 um), and ngspice stopped with no valid model name. The header was later removed with the split sinks.

Tuning range too wide, bands apart at the top
---------------------------------------------

The first sweep at tt (4 um MIM units, fixed current 2/3 of IBIAS) gave BAND 0 from 302 to 371 MHz and BAND 4 from 517 MHz at 0.7 V, which puts C(0)/C7 near 3.7 against 2.6 planned. The frequency rose only 1.23 times from VTUNE 0.7 V to 1.1 V while the stage current rose 1.45 times, so the upper band steps (about 38 % from BAND 6 to 7) are far wider than the fine range. The bank units were reduced to 3 um and the fixed part of the stage current to 1/3 of IBIAS (current ratio 1.65), and the stage mirrors were widened from 40 to 45 fingers to hold the centre frequency. BAND 0 then spanned 388 to 528 MHz, a frequency ratio of 1.36.

Ring held its static state with EN high
---------------------------------------

With latches at 0.3 of the inverters, the start_static bench at tt stayed in the alternating static state (both outputs of each stage equal) for the whole 130 ns run, in BAND 0 and in BAND 7. Trial runs with latches at 0.5, 0.7 and 1.0 of the inverters left that state after 34, 9 and 4 ns in BAND 0 and lowered the BAND 7 frequency by about 23, 38 and 50 %. The latches went to 0.6 of the inverters, and the stage mirrors from 45 to 54 fingers to restore the centre frequency. They were changed again with the switches (see below), to half the strength of the stronger switches.

Coverage and KVCO missed at the hot and cold corners
----------------------------------------------------

The first sweep bench run at every corner (54-finger mirrors, 3 um bank units, stage switches of 20 um pmos and 6 um nmos) gave a lowest band of 524.6 MHz at ff_hot, a highest band of 745.9 MHz at ss_hot, a gap of 6.3 % between BAND 6 and 7 at ss_hot and a KVCO max/min of 2.06 at ss_cold. The stage current rose 1.5 to 1.7 times from VTUNE 0.7 V to 1.1 V, but the frequency only 1.17 times at ss_hot and 1.37 times at ss_cold, and KVCO fell towards 1.1 V in every band. The switches, not the sources and sinks, were setting the edges at high current. Trial runs of the band edges at four corners showed that switches of 40 um (pmos) and 14 um (nmos) bring KVCO max/min to 1.25 to 1.54. The latches were then too weak to break the static state and were raised to half of the new switches, the extra gate capacitance was offset by returning to 4 um bank units, and the stage mirrors went to 74 fingers.

Supply current over 4 mA at 625 MHz
-----------------------------------

With the stronger switches and latches on pfet_01v8_lvt, whose shortest length is 0.35 um, the push bench read 5.08 mA at tt. A probe run at tt put 4.0 mA of it in the four stage sources, which at 625 MHz means about 440 fF on each ring node. The stage current at a given frequency grows with the node capacitance, so the pmos switches and latch devices moved to pfet_01v8 at 0.15 um, which has less than half the gate area for the same width, and the stage mirrors went back to 56 fingers. The push bench now reads 3.76 mA at tt. Its search also took the lowest band that reaches 625 MHz, which is the band with the most capacitance. Between the two bands that reach 625 MHz it now takes the one that does so nearer VTUNE 0.9 V, as a CDR would when it sets its band.

Operating point fell back to a transient one
--------------------------------------------

In the first whole sign-off run (``signoff run signoff/diaring.toml`` from ``.ci/run`` on a clean clone), one push run at ff_cold (VDD 50 mV high) failed gmin and source stepping, and ngspice found its operating point by the transient fallback. Removing the five sampling flip-flops from the fixture let the operating point converge, because their slave latches hold either state while the clock is static. The fixture now gives their outputs a ``.nodeset`` of 0, and true gmin stepping converges.

Noise run too short at ss_cold
------------------------------

The noise bench ran for 80 ns, and at ss_cold BAND 4 runs near 374 MHz, so only two eight-period averages fitted after the 30 ns wait and they did not agree within 0.1 %. The stretch row phase_noise then had no figure at that corner. The run is now 110 ns long.

Frequency runs too short at the slow corners
--------------------------------------------

The bias lines settle slowest at low current. In an early design (50-finger mirrors, before the gain of four into the VBP diode) the sweep bench at ss_cold gave no figure, because six of its VTUNE 0.7 V points (runs of 34 ns plus 24 periods) ended with two eight-period averages up to 0.6 % apart. With the 74-finger mirrors the run bench at ss_cold (90 ns) and 18 of the 30 mismatch samples of the quad bench at tt (80 ns) failed the same way. The mirrors went back to 56 fingers, which settle faster, and the runs were lengthened: the sweep to 34 ns plus 40 periods of its band's expected frequency, the run bench to 110 ns, the quad bench to 100 ns and the push bench's supply steps to 100 ns. Every one of these gives its figure at every corner in the sign-off run.

Drawn core 25 % slower than the schematic
-----------------------------------------

The first drawing of ring_core put 75 to 80 fF of wire on every ring node, 80 fF on each stage rail and 109 fF on the node between stage source and cascode, against estimates of 6, 6 and 0 fF. The run bench at tt (``signoff sim signoff/diaring.toml run --corner tt``) read 457 MHz on the extracted core against 598 MHz on the schematic without wire, and the push bench read 4.35 mA at 625 MHz. The source and cascode were redrawn as one series stack with no metal on their shared node, each wide finger carries metal only over the half nearer its own bus, each MIM unit is reached by one narrow met4 bar, and the ring tracks keep clear of the supply and enable tracks. That brought the ring nodes to 48 to 50 fF and the rails to 52 fF. The stage switches and latches were also cut to 0.8 of their size, because their gates load every ring node. The figures after the repair are in the README.

Extracted netlist seven times slower to simulate
------------------------------------------------

Magic's extraction gives one transistor per finger, 1401 in ring_core against 176 devices in the schematic, and the run bench at tt (``signoff sim signoff/diaring.toml run --corner tt``) took 140 s of CPU against 19 s. The benches now simulate that netlist with its parallel fingers merged (layout/merge_fingers.py, run by ``make layout``), which keeps every capacitor and reads 458.1 MHz against 457.3 MHz with one device per finger.

Top bands lost their overlap when the switches shrank
-----------------------------------------------------

With the stage switches at 0.7 of their size and the drawn core's wire estimated on the schematic, the sweep at ss_cold (``signoff sim signoff/diaring.toml sweep --corner ss_cold`` on a scratch copy) showed 9.8 % overlap between BAND 6 and BAND 7 (limit 10 %), because the fixed node capacitance fell while the bank unit stayed, so the last band step grew past the fine range. The switches were kept at 0.8 of their size and the bank unit went from 4 to 3.6 um, which gave 40 % overlap at ss_cold in the same run.

V-to-I linearity missed at ss with 1.98 V and -40 C
---------------------------------------------------

After the bias repair the crossing run of vtoi_dc at ss, 1.98 V, -40 C with high passives (``signoff sim`` on the scratch crossing configuration) read a slope spread of 1.102 (limit 1.1), because at VTUNE 0.7 V the V-to-I runs in weak inversion with only about 0.15 V across its degeneration, so gm times R falls to 4.6. A shorter V-to-I (136/0.35 um in place of 120/0.5 um) has a lower threshold and less gate, which gave 1.097 there and 157.8 ns of mux settling at ff with 1.62 V and 85 C (limit 160 ns).

Top band under 750 MHz at ss_cold, and the static state held at hot corners
---------------------------------------------------------------------------

On the drawn core BAND 7 at VTUNE 1.1 V read 726 MHz at ss_cold (sweep bench, extracted core), with the latches at half the switch strength. Near the top of its range the stage switch at 1.62 V has to overpower the latch on every edge, so more stage current bought little: a 3.8 % higher current at 1.1 V gave 1.2 % more frequency. With the latches at 0.4 of the switches the top band reached 796 MHz, but the start_static bench then held the alternating static state for its whole run at ss_hot and ff_hot (``signoff sim signoff/diaring.toml start_static --corner ss_hot``) and at three hot crossings. The latches are 0.45 of the switches, which started within 28 ns at ss_hot and gave 753.6 MHz at ss_cold on a single run of that band (run deck at BAND 7 and VTUNE 1.1 V).

A sweep point with no figure at ff_hot
--------------------------------------

One sweep run at ff_hot (BAND 5, VTUNE 1.1 V, ``signoff sim signoff/diaring.toml sweep --corner ff_hot``) gave no figure: the deck had stopped when its own check found two eight-period averages within 0.1 %, while the post step, which places the edges on the written table, read 946.02 and 946.97 MHz, just over 0.1 % apart. The decks now stop at 0.08 %.

Mismatch samples of the run bench without a figure
--------------------------------------------------

With the drawn core, 2 of the 30 mismatch samples of the run bench at tt (``signoff sim signoff/diaring.toml run --corner tt``) gave no frequency, because within the 110 ns run their eight-period averages never came within 0.1 % of each other: the cascode bias, now fed 60 uA instead of 120 uA, recovers more slowly from the start kick. The run deck now goes on until two averages agree, for at most 150 ns, and every sample of the sign-off run gives a figure.

Direct V-to-I drive at full diode current
-----------------------------------------

Feeding an eight-finger diode of 7/0.5 um fingers straight from the V-to-I at 8.7 times its first current failed vtoi_headroom (0.728 V at ss_cold), mux_settle (167.8 ns at ff, 1.62 V, 85 C) and vtoi_linearity (1.127 at ff_cold), and no V-to-I width met the last two together. The diode keeps the 5/0.35 um stage finger and the first cut's current. The runs are in *freq_spread, attempt 1* and *attempt 2*.

Misses at the crossings, not mended
-----------------------------------

The crossing runs of the final design (scratch configuration, ``signoff run CONFIG --only spec``) read kvco_ratio 2.04 at ss with low passives, 1.62 V and -40 C, because BAND 7 compresses near VTUNE 1.1 V where the switches and latches, not the stage current, set the edge, and vtoi_linearity 1.101 at ss, 1.98 V and -40 C, where the V-to-I has about 0.15 V across its degeneration at VTUNE 0.7 V. A wider or lower-current V-to-I would mend the second at the cost of mux settling or fine range, which are as close to their limits there. Both stand in signoff/pending.

Tester averaging stuck at whole counts
--------------------------------------

The first test logic released its divide-by-four from the REFCLK-synchronised reset, so the divided clock started at the same REFCLK-related phase in every window, whatever the delay from REFCLK to TEST_EN. In the logic bench (``signoff sim signoff/diaring.toml logic --corner tt``) that logic missed 11 checks: averages of 16 stepped repeats were up to 0.5 count off, and a band of constant KVCO read a max/min of 1.096. The divider is now released by its own two-flop synchroniser on CKT, which TEST_EN clears, so the divided clock starts with the prescaler's first edges and its phase at the window opening follows the TEST_EN delay.

Divider unknown with TEST_EN low from time zero
-----------------------------------------------

Cleared from TEST_EN alone, the CKT-domain synchroniser saw no reset edge in simulation when TEST_EN was low from time zero and CKT never ran, so a copy of the logic started that way held unknown state in the logic bench. Its clear is the OR of TEST_EN and the REFCLK-domain reset, which is low whenever TEST_EN is, so the gate changes nothing in silicon.

Divided clock crashed clock tree synthesis
------------------------------------------

With the divided clock defined as a generated clock on the divider register's own output, the stock flow's clock tree synthesis stopped with signal 11 (``make flow``). The divided clock now passes an AND gate with TEST_EN, which changes nothing since the divider's top bit is low whenever TEST_EN is, and the SDC defines the generated clock at the gate's output.

Model stopped in the inverse of the reset state
-----------------------------------------------

The first model held CK0 and CK90 low and CK180 and CK270 high while EN was low, the inverse of the transistors, whose reset leaves P1 and P3 low and so CK0 and CK90 high. Its first CK0 rise therefore came half a period early against the tester's TEST_EN steps. With it, the averages of 16 stepped repeats in the logic bench at 631.25 and 644.375 MHz read 0.125 and 0.1125 count from f x 80 ns, against the 0.1 that the tester procedure needs. The model now rests in the transistors' state and goes on from there, and all 12 frequencies of the logic bench are within 0.1 count (``signoff sim signoff/diaring.toml logic --corner tt``). The largest error is exactly 0.1, because 16 repeats give averages in steps of 1/16 count and the divided clock starts on a CKT edge, so each delay step moves its phase by whole VCO periods and 40 ns is not a whole number of divided periods. Copies of the testbench with Repeats set to 32 and 64, run in Icarus (iverilog and vvp) outside sign-off with the table fitted after the cascode bias change, read at most 0.069 count off in both cases.

Smooth bends escape the model row
---------------------------------

A parabola through VTUNE 0.7, 0.9 and 1.1 V follows a smooth tuning curve to within about 0.5 %. Slips that only flatten or bend the curve gently stayed under the 2 % of model_agreement at ss_cold in shortened model-bench runs of BAND 0 and 7: pfet_01v8 as the VBP diode XMPIN gave 0.08 %, pfet_01v8 as the cascode-bias diode XMPB 0.14 %, the V-to-I body on VSS 0.27 %, and gate or well slips in the mux up to 1.46 %. The planted model fault therefore bends the curve hard inside the VTUNE range (the mux's select inverter wired to VTUNE), and the full bench then misses at tt (2.23 %), ss_cold (2.50 %) and ff_cold (3.11 %).

Model started before its table was read
---------------------------------------

The model's ring and its table reader both start at time zero, so with EN high from time zero the ring could take its first period from an empty table. The ring now waits until the table has been read.

CI over its time budget with the model bench
--------------------------------------------

The first sign-off run with the model bench (``.ci/run`` on a clean clone) took 50.8 minutes of wall time and 221 CPU-minutes, against 30 minutes and 200 CPU-minutes. The model bench ran its 48 runs in one ngspice process, 7 to 14 minutes a corner under full load, and the planted model fault reran it at all five corners after the other benches, with only two corners at a time, so the faults alone took 25 minutes. Most runs needed three to five eight-period windows before two agreed, because the cascode bias VBPC, fed 60 uA and loaded by about 4 pF of cascode gates, took some 50 ns to recover from the dip of about 70 mV that the start kick puts on it. The model bench then ran its bands in four single-threaded ngspice processes (later one per band, see below), and the cascode bias copy carries 120 uA, which recovers VBPC about twice as fast for 60 uA more supply current. The run bench now stops once settled rather than at 150 ns, and the quadrature search starts where a typical die reaches 625 MHz, with 50 ps probes. With these changes three clean-clone runs of the same design took 29 min 50 s to 32 min 34 s and 217.5 to 230.3 CPU-minutes, so both budgets are still missed or at their edge (signoff/pending).

Model bench crowding a busy machine
-----------------------------------

In the clean-clone run of cc5d1a8 the model bench's four processes ran beside the eight runs that signoff keeps going, up to 23 runnable processes on 8 cores by the run folders' file times, and every process took more CPU time for the same work: the model bench at tt counted 719 CPU seconds there, against 363 s for its 48 runs in ``signoff sim signoff/diaring.toml model --corner tt`` on an idle machine. The bench now runs one process per band and starts a band only while the kernel's count of runnable processes shows an idle core (or when none of its own is running), so it takes one or two cores while the other benches run and fills the machine during the fault reruns. Two clean-clone runs with it took 29 min 0 s with 215.0 CPU-minutes and 27 min 10 s with 204.7 CPU-minutes, so the wall time is inside its budget and the CPU time still over; the ci_cpu_time attempt records give the figures.

Top band held down at ss_cold
-----------------------------

BAND 7 at VTUNE 1.1 V reads 754.1 MHz at ss_cold (sweep bench, clean-clone run of 6b43336, extracted core) against the 785 MHz of band_high_3sigma. The high resistor corner alone takes about 11 % from the V-to-I's tuning current, and the stage source runs at the edge of triode there, so 6 % more current raised that point by only 1.7 % while it raised BAND 0 at ff_hot by 2.1 % (BAND 0 and 7 cut of the sweep deck on a scratch copy, extracted core). Halving the bank switches, which carry most of the capacitance that BAND 7 keeps, widened the range more than any current change (what-if on the extraction). The three attempts are in the band_high_3sigma attempt records, and the row is open.

Straighter V-to-I, more bent tuning curve
-----------------------------------------

A pedestal sink of 1/3 of the pin current from the V-to-I's source, with one finger less in the fixed-part copy, brought vtoi_linearity under 1.1 at every CI corner and crossing (worst 1.086, vtoi_dc on a scratch copy). BAND 7's KVCO ratio then rose from 1.79 to 1.88 at ss_cold and from 2.07 to 2.16 at ss with low passives, 1.62 V and -40 C (BAND 0 and 7 cut of the sweep deck, extracted core). The V-to-I's low slope at VTUNE 0.7 V when cold had been offsetting part of the stage's compression at the top of the band. The pedestal was not built, since kvco_ratio is the specification's first need; the crossing_kvco_ratio and crossing_vtoi_linearity attempt records give the figures.

Boost capacitor on VBN did not shorten the runs
-----------------------------------------------

A MIM capacitor from EN to VBN (0.4 and 0.8 pF, scratch copies at tt, BAND 0, VTUNE 0.9 V) started the ring 2 to 4 ns earlier, but the eight-period window from about 31 ns still read 0.25 % off the settled period, as without it. The dip that the start of the stage current puts on the cascode bias VBPC moves with the start and sets the settling; the capacitor was not built.

Test mode deck at a 50 ps step
------------------------------

The testmode deck with a 50 ps step in place of 25 ps stopped with Icarus reporting time reversal in the d_cosim shim near 1010 ns, and took as much CPU (299 against 288 s, ``signoff sim`` at tt on a scratch copy). The deck keeps its 25 ps step.

Stage cascode compressed the top of every band
----------------------------------------------

The stage source and its cascode sat in triode through the whole period at every corner: at BAND 7 and VTUNE 1.1 V the source's vsd at the middle of its rising edge was 0.42 to 0.45 of its saturation voltage at tt, ss_cold and ff_hot (operating-point table in *Design review*, section *Margin of the drawn core*). The cascode's gate VBPC does not follow VTUNE, so the cascode acted as a fixed resistor whose share of the edge grew with the stage current, and the top of each band compressed (kvco_ratio 1.79 at ss_cold and 2.07 at ss with low passives, 1.62 V and -40 C). The stage source lost its cascode. On the drawn core of that time, a what-if with the cascode taken out of the extraction and the schematic read kvco_ratio 1.35 at ss_cold and 1.52 at the crossing (BAND 7 cut of the sweep deck, ``signoff sim`` on a scratch configuration).

Input cascode taken out with the stage cascode
----------------------------------------------

Taking the cascode off the mirror input too left the diode at its full VSG of 0.65 to 0.8 V of vsd, while the stage sources run at 0.1 to 0.3 V, so each stage finger carried less than its diode finger and the frequencies fell by 15 % (BAND 4 at 0.9 V from 564 to 478 MHz at tt, what-if on the extraction). Without VBPC anywhere, the stage current followed VDD, and BAND 0 at 0.7 V at ff_hot rose from 464 to 504 MHz while BAND 7 at 1.1 V at ss_cold fell from 721 to 637 MHz. The mirror input and the sink copy keep their cascodes, and VBPC now drives only those two.

Pushing over its limit without the stage cascode
------------------------------------------------

With the cascode gone and 5/0.35 um source fingers, the push bench read 512 MHz/V at ss_cold (limit 500), from an independent review of the change, and 519 MHz/V on the redrawn core after the band plan moved (``signoff sim signoff/diaring.toml push --corner ss_cold`` on a scratch configuration). The short lvt finger's current follows its drain: at the ss_cold bias a finger carried 0.74 and 1.67 times its diode's current at 133 mV and 0.9 V of vsd. The stage source, the mirror diode and the sink copy now use 7.15/0.5 um fingers (the same W/L), which reads 467 MHz/V at ss_cold. Longer fingers were not taken further, because VBP's gate load grows with the square of the length and the V-to-I's drain headroom at ss_cold (vtoi_headroom) has only a few millivolts left.

Ring lanes below the stage after the switch rows shrank
-------------------------------------------------------

With the switches and latches at 0.875 of their size, the switch rows of the stage got shorter and the lowest ring lane of the redrawn core fell 0.24 um below the stage, which the layout script's own check refused. The lanes were raised by 0.7 um (LANE_RAISE), and the drawing passed DRC and LVS.

Smaller switches for less node capacitance
------------------------------------------

Switches and latches at 0.75 of their first size cut the node capacitance and the supply current at 625 MHz (3.46 mA against 3.56 mA in a what-if on the extraction), but BAND 7's KVCO max/min rose from 1.32 to 1.49 at ss_cold and from 1.48 to 1.70 at the 1.62 V crossing, and pushing at tt from 163 to 237 MHz/V, because the stage sources then saw even less of the edge. The built switches are at 0.875.

Shorter degeneration raised the supply current
----------------------------------------------

Raising the tuning current by shortening the degeneration legs (L=26.5 um in place of 29 um) lifted BAND 7 at 1.1 V at ss_cold by about 3 %, but the 625 MHz point at tt moved into a band with more bank capacitance and the supply current rose from 3.46 to 3.74 mA (push bench on a what-if). The legs stay at 29 um.

Systematic quadrature error near its limit with a 3.8 um bank
-------------------------------------------------------------

With the 3.8 um bank unit and equal diode and stage fingers, ring_quadrature read 0.509 degree at ff_hot (limit 0.5), against 0.378 degree with a 3.7 um unit and 0.421 degree with a 3.9 um unit on the same drawing (``signoff run signoff/ring_core.toml``). The figure moves by about 0.1 degree with small changes of the bank and the stage, so it has less margin than its 0.5 degree limit suggests. The bank unit is 3.7 um.

Test mode deck stopped when DONE rose
-------------------------------------

With the built stage, the testmode deck at tt stopped with Icarus's shim reporting a time reversal at 1010.066 ns, where the logic raises DONE on a REFCLK edge (``signoff sim signoff/diaring.toml testmode --corner tt``). ngspice had rejected a step just after the shim had advanced the logic past that time. A shorter largest step (20 ps) and a 20 ps step moved the error earlier (280.6 ns), moving TEST_EN by 1 ns left it at DONE, and 1 ns output edges on the bridges did not help. With REFCLK's edges 0.25 ns off the whole nanosecond the run completes (count 48 at 592.2 MHz, count_error 0.627, scratch copies of the deck at tt), and the deck now starts REFCLK at 10.25 ns.

Supply current at 625 MHz lands on a band
-----------------------------------------

The supply current at 625 MHz is taken in the band whose VTUNE for 625 MHz is nearest 0.9 V, so it jumps with the band plan: the same stage read 3.79 mA with 7.5 um source fingers and a 3.8 um bank, where 625 MHz fell in BAND 4 at 0.94 V with three bank units switched in, and 3.42 mA with 7.15 um fingers and a 3.7 um bank (push bench at tt, extracted core). Finger widths that differ from the diode's by 5 % were dropped for that reason as well. The resized stage of the next note reads 3.55 mA in BAND 5 at 0.854 V, where BAND 4 would need 0.977 V, so about 1.8 % more stage current would move the point into BAND 4 and add roughly 0.35 mA (push bench at tt, and its what-if on a scratch copy of the extracted core).

Stage not current-set at ss_hot
-------------------------------

On the built stage the headroom bench reads 0.646 at ss_hot (limit 0.8): at the middle of their edges the stage source sits at 189 mV against a saturation voltage of 292 mV, and the P sink at 197 mV against 285 mV (sign-off run of ``.ci/run`` on a clean clone of 20b6f1c). The standard-threshold switches are slowest at ss_hot, so neither the rail nor the sink node moves far enough during an edge for the device behind it to saturate. The fix is in the switches rather than the bias devices. With pmos switches of 36.4 um, nmos switches of 11.76 um on the low-threshold device, a pmos latch cut to 8.82 um, a low-threshold nmos latch and the stage source at 10 times the mirror input in place of 12, the row reads 0.898 at ss_hot (source 242 mV, sink 245 mV) and at least 1.18 at the other four corners (headroom bench at each corner, extracted core). The stronger switches draw the rail and the sink node down further during an edge, and the lower stage current asks less of them. Widening the bias devices alone did not help, since their larger drains hold the rail and the sink node up (stage_headroom attempt 4).

V-to-I headroom at the low-passive crossing
-------------------------------------------

With the mirror diode on 7.15/0.5 um fingers, vtoi_headroom reads 0.727 V at ss with low passives, 1.62 V and -40 C (limit 0.75 V, 0.785 V with the 5/0.35 um diode), and 0.754 V at ss_cold (``signoff sim`` of vtoi_dc on the crossing configuration of the README and at ss_cold). The longer diode finger needs more VSG, which comes off the V-to-I's drain. The resized stage's wider mirror input (four 8.58 um fingers, for stage_headroom) needs less VSG, and the crossing now reads 0.7502 V, met by 0.2 mV (``signoff sim`` of vtoi_dc on the crossing configuration).

Ring held in its static state by weaker latches
-----------------------------------------------

With the switches at 1.5 times their first cut and both latches at 0.7 of theirs (standard threshold), the ring never left its static state (each stage's outputs equal, stages alternating) at tt, ss_hot and ff_hot, though that latch gave the highest top band for the supply current (start_static on scratch copies of the extracted core). A latch holding 0.45 of the switch broke the state, but its gates cut BAND 7 at 1.1 V at ss_cold to 650 MHz. The n latch matters more than the p latch, and a low-threshold n latch of the first-cut size breaks the state at VTUNE 0.7 V at every corner with the p latch at 0.24 of its switch (start_static at most 32.5 ns, at ss_hot). At ss_hot and ff_hot with VTUNE 0.9 V it does not break the state, and it was kept, since a stronger latch costs BAND 7 at ss_cold (*Design review*, R2.2).

Quadrature error with eight wide pmos switch fingers
----------------------------------------------------

Drawn with eight 4.55 um fingers per pmos switch, the resized stage read 0.65 degree of ring_quadrature at ff_hot against 0.5 (0.40 at tt and 0.29 at ss_cold, ``signoff run signoff/ring_core.toml``). Ten fingers read 0.41 degree and twelve 0.37, while nine fingers also failed DRC, so the switch has twelve 3.03 um fingers. The lane height over the switch rows (2.5 and 3.3 um in place of 2.9 um) moved the figure by less than 0.01 degree.

Sink copy's cascode off the input's density
-------------------------------------------

Widening the mirror input to four 8.58 um fingers left the sink copy's cascode (40 um) at a lower current density than the input's (20 um at 3/5 of the copy's current), so the two mirror drains moved apart as VTUNE swept and the sink current bent: vtoi_linearity read 1.102 at ff_hot and 1.105 at ff_cold (limit 1.1), and 1.103 at ff with high passives, 1.98 V and 85 C (``signoff sim`` of vtoi_dc). With the cascode at 33.36 um, the input's density, it reads 1.072 at ff_cold, the worst corner.

Test mode deck stopped at a CKT edge
------------------------------------

On the resized stage the testmode deck at tt stopped again with Icarus's shim reporting a time reversal, now at 678.7 ns, where no REFCLK edge falls (clean-clone ``.ci/run`` of 181b284, test_count gave no value). ngspice had rejected a step just after a CKT edge that the input bridge had already passed to the logic. Moving REFCLK to 10.5, 10.75 or 11.25 ns still failed, with one to twelve reversals, while 50 ps input bridge delays in place of 10 ps completed the run without one (count 46 at 573.5 MHz, count_error 0.12, scratch copies of the deck at tt). The deck now has 50 ps input bridge delays.


Frequency spread grew with the resized stage
--------------------------------------------

The resized stage raised freq_spread from 1.32 % to 1.65 % (run bench at tt, 30 samples, clean-clone ``.ci/run`` of 20b6f1c and of 384c758), over its 1.5 %. A stage whose edges are set by its source and sinks passes the threshold error of the pfet_01v8_lvt mirror input against the stage sources on to the frequency, where the switch-limited stage before it had partly masked it. Rerunning 15 of the samples with one device type's mismatch removed at a time put 1.49 % of 1.72 % in the pfet_01v8_lvt devices. Longer source and mirror fingers (0.7 um) brought the spread to 1.486 %, but moved the 625 MHz point into BAND 4 (3.85 mA against supply_margin's 3.6 mA) and left stage_headroom at 0.800. No fix is built, and the row stands in signoff/pending with the freq_spread attempt records.

Power-down copies starved by their own gates
--------------------------------------------

The first power-down pulled the gates of the IBIAS copies to VSS while EN was low and passed the diode's gate to them through a switch when EN rose. The copies' 0.5 pF of gate then shared charge with the diode and recharged from the 20 uA pin current alone, so the fixed copy and the cascode bias came up over about 15 ns, VBPC only started to fall once the start-up pulse had ended, and the pulse's VBP copy (also on those gates) did nothing (start at tt, probe of VBP, VBPC and VBN). The copies now keep their gates on the diode and are cut at their drains, and the pedestal shares the V-to-I's foot switch. VBP then reaches its level in about 15 ns and start fell from 45.8 to 37.8 ns at tt.

VTUNE pulled by EN's rising edge
--------------------------------

With the V-to-I cut at its foot, its source floats up to about VCTRL less a threshold while EN is low. When EN rises the source falls, the device inverts, and its gate takes about 0.1 pC from VCTRL, which pulls VTUNE 10 to 11 mV low on the bench's 10 pF at VTUNE 0.7, 0.9 and 1.1 V (run at tt, probe of VTUNE). The 10 kohm returns it with 100 ns, so every frequency run reads about 1 % low at 30 ns after EN and creeps up by 0.05 to 0.1 % every eight periods. An nfet_01v8_lvt of 8/4 um with its gate on VCTRL and its drain and source on EN gave its channel charge back as EN rose and left 2.9 mV low, 0.2 mV high and 3.5 mV high at the three points, but it loaded VCTRL while the VCO ran and took mux_settle to 194 ns. The same device behind a transmission gate that opens with the start-up pulse's delayed enable no longer loaded VCTRL itself, but the VCTRL route up to it took mux_settle to 181 ns. Without a return the kick about doubled the model bench's CPU time at tt (1006 s for ``signoff sim`` of the model bench, against 517 s of ngspice time in the sign-off run of 384c758), since runs at the low end of the range waited up to 250 ns for their settling rule. Every femtofarad on VCTRL costs mux_settle about a nanosecond, because the V-to-I's gate is bootstrapped by its source, while the loop filter's side of the mux carries 10 pF. The same nfet (7/4 um) now sits in tune_mux with its gate on VTUNE, and leaves VTUNE 2.9 mV low, 0.4 mV low and 2.4 mV high at VTUNE 0.7, 0.9 and 1.1 V (run at tt), with mux_settle at 153.3 ns at ss_hot. One model-bench band at tt (BAND 4, its six runs in one ngspice process, a scratch copy of the model bench's folder) took 86.1 s of CPU time, against 85.2 s before the power-down and 108.7 s without the return.

Start after a supply ramp set by VTUNE
--------------------------------------

In the start bench's ramp cases the operating point had VDD at 0 V with the loop filter's source at 0.9 V, so the drains of the tuning mux's pmos devices forward-biased into their n-well and clamped VTUNE through the 10 kohm (0.79 V at tt, 0.64 V at ss_cold, the extracted mux having larger junctions than the schematic's). The loop filter then returned VTUNE over hundreds of ns, and at ss_cold the oscillation never settled within the run (clean-clone ``.ci/run`` of c91ba72). That state, a pin driven above a supply that has been off for good, is outside the pins' ratings. The loop filter now holds its charge through the ramp (an initial condition on VTUNE), the junctions discharge it by about 70 mV during the ramp, and the ramp cases read 57.8 to 60.6 ns at ss_cold and ff_cold on the first fix. In the sign-off run of 7d9dfd8 the start row reads at most 52.1 ns (ss_cold).

Prescaler left running while powered down
-----------------------------------------

With TEST_EN high and EN low the ring stops with the prescaler's clock high, and its dynamic nodes drift into a crowbar current: 71.6 uA at ff_hot (the review's probe). The prescaler now runs on TEST_EN and EN together, and the standby bench reads 7.3 uA at ff_hot with TEST_EN high.

Start-up pulse too strong on the drawn vtoi
-------------------------------------------

With the boost copies sized on the schematic vtoi, the drawn vtoi's pulse lasted 7.4 ns at tt, VBP fell 126 mV under its level and VBN rose 57 mV over it, and the ring ran at 745 MHz 8 ns after EN in a band that settles at 560 MHz (start at tt, probe of the bias lines). The VBP copy was cut from 24 to 16 um and the VBN pmos from 5 to 3.5 um.

Frequency spread rose after the power-down
------------------------------------------

freq_spread read 1.56 % in the clean-clone ``.ci/run`` of c91ba72 and 2.03 % in those of 7d9dfd8 and 25968af (run bench at tt, 30 samples), against 1.65 % before the power-down. Between the two the start-up pulse's copies were cut, the V-to-I's foot widened, the charge return moved from VCTRL to VTUNE, the mux's select inverter strengthened and the prescaler gated by EN. The cause was not found and nothing is fixed. The row stands in signoff/pending.
