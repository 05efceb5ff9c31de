diaring datasheet
=================

Design
------

diaring is an eight-band quadrature ring VCO for the half-rate clock-and-data recovery of a 1.25 Gb/s serial link on SKY130, delivered as hard IP. Its main property is the linearity of its fine tuning. Within every band the gain KVCO varies by no more than a factor of two at every corner, and the eight bands together cover 500 to 750 MHz without trim.

VTUNE passes a transmission-gate mux (tune_mux) and drives a source-degenerated nfet_01v8_lvt V-to-I converter with res_high_po degeneration (vtoi). Its drain current is summed with a mirrored copy of the 20 uA bench bias and fed into a pfet_01v8_lvt mirror whose input is cascoded, so the stage current is a fixed part plus a part linear in VTUNE and never starves. Each stage has one uncascoded source of 48 fingers of 7.15/0.5 um, ten times the mirror input, so its current follows VTUNE alone and not a fixed cascode bias. Its switches are sized so that the source and sinks, not the switches, set each edge down to 1.62 V at 85 C, with the nmos switches and latches on the low-threshold device. The same current is copied into an NMOS mirror for the stage sinks. The ring (ring_core) has four pseudo-differential current-starved stages with cross-coupled latches on their starved rails and a crossed wrap, and alternate stages give the four phases. A bank of binary-weighted cap_mim_m3_1 units (weights 1, 2 and 4, switched by nfet_01v8) on each of the eight ring nodes sets the band. Each node's capacitance is C(b) = C7 (1 + (7 - b) ΔC/7) for band code b, and to first order f = Is / (4 C(b) VDD). Since the stage current Is = M (k IBIAS + (VCTRL - VGS) / R) does not depend on the band, the fine ratio f(1.1 V) / f(0.7 V) is the same in every band and sets both KVCO and the band overlap.

EN low powers the VCO down. The IBIAS copies are cut at their drains and the V-to-I at the foot of its degeneration, VBP and VBPC are pulled to VDD and VBN to VSS, and the ring nodes are held by their reset switches, so the supply carries only leakage. The copies keep their gates on the IBIAS diode, whose pin current still flows. When EN rises, a pulse of about 5 ns from an RC delay switches extra IBIAS copies onto VBP and VBPC and a pmos onto VBN, which moves the bias lines from their rails to near their levels before the slower diodes take over. As the V-to-I's foot closes its gate draws about 0.1 pC from VCTRL, and an nfet in tune_mux with its gate on VTUNE and its drain and source on EN gives about as much back to the loop filter as EN rises.

Four three-inverter buffers (clk_buffer) deliver CK0, CK90, CK180 and CK270 from P1, P3, N1 and N3, and identical dummy buffer inputs load P2, P4, N2 and N4. In test mode the NAND tap of the CK0 buffer clocks a TSPC divide-by-two (test_prescaler), and the test logic (diaring_test, sky130_fd_sc_hd) divides its output CKT by four and counts it over 16 REFCLK cycles.

::

   VTUNE --+                                    BAND[2:0]
           |tune_mux|--VCTRL--|vtoi|--VBP,VBN--|ring_core: 4 x ring_stage, 8 x band_bank|
   VTEST --+    ^                ^                     |  P1  P3  N1  N3   (P2 P4 N2 N4 dummies)
             TEST_EN   IBIAS, EN                       |clk_buffer x 4|--CK0 CK90 CK180 CK270
                                                             | tap of CK0, gated by TEST_EN
                                                       |test_prescaler: TSPC /2|--CKT
                                         REFCLK --|diaring_test: /4, 16-cycle window|--COUNT[7:0], DONE

ring_core, vtoi and tune_mux are drawn (layout/ring_core.py, layout/vtoi.py and layout/tune_mux.py), and every whole-VCO figure below comes from their extractions (capacitance only, with the parallel fingers of ring_core and vtoi merged), with clk_buffer and test_prescaler as schematics with junction areas and estimated wire loads. Each figure says whether it comes from the extracted core, a schematic or the behavioural model, and names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for every block
   * - VTUNE
     - analog in
     - 0.7 to 1.1 V
     - fine tuning from the loop filter, a gate
   * - VTEST
     - analog in
     - 0.7 to 1.1 V
     - fine tuning forced by the tester while TEST_EN is high
   * - IBIAS
     - current in
     - 20 uA
     - bench bias into an NMOS diode
   * - EN
     - in
     - CMOS
     - 1 runs the VCO. 0 powers it down to leakage, with P1 and P3 low and the other ring nodes high
   * - TEST_EN
     - in
     - CMOS
     - 1 selects VTEST, starts the prescaler and releases the test logic from reset
   * - BAND[2:0]
     - in
     - CMOS
     - band code, 0 the lowest band and 7 the highest
   * - REFCLK
     - in
     - CMOS, 25 MHz
     - reference of the test window
   * - CK0, CK90, CK180, CK270
     - out
     - CMOS
     - quadrature clocks
   * - CKT
     - internal
     - CMOS
     - CK0 divided by two while TEST_EN and EN are high, low otherwise
   * - COUNT[7:0]
     - out
     - CMOS
     - edges of the VCO clock divided by eight in the last window, saturating at 255
   * - DONE
     - out
     - CMOS
     - 1 once COUNT is final, until TEST_EN falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 85 C
   * - VTUNE source
     - loop filter of 10 kohm and 10 pF, as in every testbench
   * - IBIAS source
     - 20 uA with 1 Mohm or more in parallel
   * - Clock loads
     - one sky130_fd_sc_hd__dfxtp_1 clock pin and 20 fF of route on each of CK0, CK90, CK180 and CK270
   * - Logic inputs
     - 50 ohm source, 100 ps edges
   * - VTUNE, VTEST, logic inputs while VDD is off or ramping
     - at most VDD + 0.3 V, since the tuning mux's pmos junctions clamp VTUNE and VTEST to VDD

The sign-off corners are tt (1.8 V, 27 C), ss at 1.62 V with high resistors and capacitors at 85 C (ss_hot) and -40 C (ss_cold), and ff at 1.98 V with low resistors and capacitors at 85 C (ff_hot) and -40 C (ff_cold). Mismatch is run as 30 fixed-seed samples at tt.

Normal operation
----------------

EN is raised with VTUNE inside its range and a band selected. The bias chain starts from its power-down state and the ring from the differential state that EN low forces on stage 1, and the clocks are steady within the start-up time of the results table (row startup: an EN step, a supply ramp with EN high, and EN rising 20 ns after a supply ramp with EN low). With EN high the ring keeps its static state (each stage's two outputs equal) at ss_hot and ff_hot once VTUNE is at 0.9 V or above, so a ring that an upset has stopped with EN high restarts only when EN is taken low and high again (copies of the start_static bench with VTUNE 0.9 V at ss_hot and 1.1 V at ff_hot, ``signoff sim signoff/diaring.toml start_static --corner CORNER`` on scratch clones, and scratch whole-VCO decks in BAND 4 at ss_hot with 1.1 V and ff_hot with 0.9 V, extracted blocks). A loop sets BAND to the band whose VTUNE for the wanted frequency is nearer 0.9 V and tunes with VTUNE. A band chosen at one temperature need not hold the frequency across the temperature range: at ss, a band chosen at -40 C for 625 MHz does not reach it at 85 C (scratch whole-VCO decks in ngspice at ss, 1.62 V, high passives, -40 and 85 C, extracted blocks). The loop therefore selects the band again when VTUNE reaches an end of its range.

Power-down
----------

While EN is low the outputs hold the levels below, and the supply current is row standby_current of the results table (standby bench: EN held low for the whole run, the current averaged over the second 100 ns of a transient, clock loads on their own supply). IBIAS keeps flowing into its diode and is not part of that current. VTUNE and VTEST see only gates and the mux.

.. list-table::
   :header-rows: 1

   * - Output or node
     - Level while EN is low
   * - CK0, CK90
     - high
   * - CK180, CK270
     - low
   * - CKT
     - low
   * - VBP, VBPC (internal)
     - VDD
   * - VBN (internal)
     - VSS

The leakage is largest at ff_hot, 7.3 uA with TEST_EN high and 5.2 uA with it low. With TEST_EN low 4.1 uA flow in ring_core, 0.39 uA in vtoi, 0.16 uA in test_prescaler and the rest in the clock buffers (the standby deck at ff_hot with a zero-volt source in each block's supply, a scratch copy of the run folder). Start-up from EN includes the bias chain's own start, so a link that powers a lane up must allow the start-up time of row startup before it relies on the clocks. As EN rises, VTUNE moves by the difference between the charge that the V-to-I's gate draws and the charge that tune_mux returns, 2.9 mV low at VTUNE 0.7 V, 0.4 mV low at 0.9 V and 2.4 mV high at 1.1 V on the bench's 10 pF loop filter at tt (the run deck at tt with VTUNE saved, a scratch copy of its run folder), against about 11 mV without the return. A CDR loop corrects that as it would any step at its input.

Tuning
------

.. figure:: figures/tuning_tt.png

   Tuning curves at tt (1.8 V, 27 C). Points: the extracted core with every other block as transistors, from the sweep bench at tt of the sign-off run. Lines: the behavioural model fitted at tt, 101 points per band (``make sweep``). ``make tuning`` draws the same figure from a sweep of its own. The figure was drawn on the resized stage before the power-down and the drawn vtoi and tune_mux, and not redrawn since. The sign-off run's tt sweep reads 279.4 MHz for BAND 0 at 0.7 V and 1071.8 MHz for BAND 7 at 1.1 V, against 284.5 and 1077.9 MHz in that run.

The band edges, the overlap of adjacent bands and the KVCO ratio at every corner are rows band_low, band_high, band_overlap and kvco_ratio of the results table. KVCO rises with the band, because the same swing of stage current charges a smaller capacitance. Within a band it falls towards VTUNE 1.1 V, while the V-to-I current stays within 10 % of linear (row vtoi_linearity), so the fall comes from the ring, where the stage switches and latches set a larger part of each edge at higher current. How a loop selects the band, and when it selects it again, is given under *Normal operation*.

The tuning port is inside the CDR's loop, so the bias lines between VCTRL and the stages carry no filter. Row tune_bandwidth is the -3 dB bandwidth from VCTRL to the mean of the stage source and sink currents at VTUNE 0.7 V, at least 10 MHz at every corner (about ten times the loop bandwidth of a CDR at 1.25 Gb/s). The tune bench drives VCTRL of the vtoi with four stage sources and eight stage sinks as replicas, their drains at the middle of an edge, and the extracted ring_core's wiring on VBP and VBN (0.26 and 0.32 pF, typed into the deck from ``make layout``). The sink path, through the VBN diode, sets most of it.

.. figure:: figures/model_sweep_tt.png

   The model fitted at tt, 101 VTUNE points per band, and its KVCO (``make sweep``).

``make sweep`` fits the model at tt (``signoff sim signoff/diaring.toml model --corner tt``, extracted core), runs 101 VTUNE points from 0.7 to 1.1 V in every band through it in Icarus and writes build/sweep/sweep_tt.csv and the plot above. Its last run, on the resized stage before the power-down (the typical table was not refitted since), fitted the model to within 0.10 % of the transistors at the 40 points of the model bench and wrote all 808 points. Because each band is a parabola, the model's KVCO falls linearly with VTUNE, and at the ends of the top band its derivative spans a ratio of about 1.3, while the specification's KVCO ratio, taken over the four 0.1 V intervals of the five transistor points, is 1.19 at tt (sweep bench, ``make tuning``).

Results
-------

Every row of the specification and every row of the project is listed below at every corner, with its limit, the worst value at the corner and its margin (the share of the limit by which it is met, negative when missed). Whole-VCO rows come from the extracted ring_core, vtoi and tune_mux, vtoi_dc, mux_settle and tune from the extracted vtoi and tune_mux, the logic rows from the behavioural model and the flow rows from the routed test logic. The figures come from ``signoff run signoff/diaring.toml`` and the three configurations of the drawn blocks, as run by ``make test`` in ``.ci/run`` on a clean clone, and the table is generated from that run's folders by ``python3 -m measure.datasheet``.

Row startup_static (start_static bench) starts the ring from its static state with EN high at VTUNE 0.7 V alone, in BAND 0 and 7. *Normal operation* says where that state holds.

.. include:: results.rst


Supply current
--------------

The supply current at 625 MHz, with the four clock buffers and their loads, is row supply_current of the results table (push bench at tt, extracted core). The push bench first tunes the VCO to 625 MHz, choosing the band as a loop would, and averages the current over the same eight periods as the frequency. At 1.62 V the stage sources sit below their saturation voltage for part of each edge (row stage_headroom), so the stage current follows the supply through the rail and the frequency rises with VDD. At 1.98 V they saturate and the frequency falls slowly as 1/VDD. That sets the pushing, row pushing, which is largest at ss and smallest at ff (460 and 17 MHz/V at ss_cold and ff_cold, ``signoff sim signoff/diaring.toml push --corner CORNER``). Row supply_margin holds the typical current at 625 MHz to 3.6 mA, 10 % inside the specification's 4 mA.

Quadrature and mismatch
-----------------------

The quadrature error is the largest deviation from 90 degrees of the four adjacent pairs of CK0, CK90, CK180 and CK270, measured over eight periods at 625 MHz. Each of 30 fixed-seed mismatch samples at tt (extracted core, every device with its mismatch) first tunes itself to 625 MHz by a search in the quad bench, then runs without a step limit up to where the probe at the same band and VTUNE settled, and at 10 ps steps from there. Every window, in the deck and in the post step, is taken from two 10 ps steps after that point, never earlier than 30 ns after EN. The same bench reports the error at the ring nodes P1, P3, N1 and N3 (ring_error_deg), so the ring's and the buffers' shares are seen apart. The statistics of the samples are in the table *Mismatch samples at tt* above. The row quadrature holds the mean plus three sigma of error_deg to 4 degrees, and the systematic error of the extracted core alone is row ring_quadrature of signoff/ring_core.toml.

The frequency spread of the same kind of samples, at BAND 4 and VTUNE 0.9 V in the run bench, is the project's row freq_spread. It reads above its 1.5 % target, and the rows band_low_3sigma and band_high_3sigma show what it costs in coverage on a die three sigma away from typical. The three attempts to reduce it are recorded in *freq_spread, attempt 1* to *attempt 3*.

Phase noise
-----------

The phase noise at 1 MHz offset is an estimate, not a simulation of noise in a clocked circuit, since ngspice has no periodic noise analysis. The noise bench takes the stage current noise density from ``.noise`` on a replica of one stage's source and sink, biased from a vtoi of its own, and the edge time and current from a transient of the whole VCO at BAND 4 and VTUNE 0.9 V. The estimate is row phase_noise (a stretch goal of -90 dBc/Hz, which gates nothing). A per-device summary of the replica at tt (the noise deck of ``signoff sim signoff/diaring.toml noise --corner tt`` on the built design, rerun in ngspice with its device summary) puts 62.8 % of the stage current noise, averaged over sink and source, in the VBN diode (XMNVBN), 9.3 % in the mirror input (XMPIN), 8.7 % in the stage sink, 7.4 % in the IBIAS diode (XMBD) and 6.1 % in the fixed copy (XMFIX). Three attempts to reach the goal are recorded in *phase_noise_stretch, attempt 1* to *attempt 3*.

Behavioural model
-----------------

model/diaring_vco.sv is a real-number timed SystemVerilog model of the analog top, with the pins of the transistor top (VTUNE, VTEST, VDD, VSS and IBIAS as reals). In each band its frequency in MHz is

   f = a0 + a1 v + a2 v\ :sup:`2` + a3 (VDD - VDD0)

where v is VTEST while TEST_EN is high and VTUNE otherwise. CK0, CK90, CK180 and CK270 follow each other by a quarter period, with the period taken afresh every quarter. CKT is CK0 divided by two from the first CK0 rise after TEST_EN rises, and low while TEST_EN or EN is low. There is no edge while EN is low or before the start-up time of the table. The model reads its coefficients from a table (a plusarg +diaring_coefficients=FILE or the parameter Coefficients), and model/diaring_vco_tt.coef is the typical table written by ``make sweep``. IBIAS is not used, because every fit holds it at 20 uA.

At each corner the model bench (``python3 -m model bench``, a command bench of signoff/diaring.toml) runs the whole VCO in one single-threaded ngspice process per band, started while the machine has an idle core, with ring_core extracted and every other block as transistors: VTUNE 0.7, 0.8, 0.9, 1.0 and 1.1 V in every band at the corner's VDD, and VTUNE 0.9 V with every supply 50 mV higher. Each frequency is taken by the project's averaging rule, from the EN reset state, and each run ends as soon as that rule is met. a0, a1 and a2 are the parabola through 0.7, 0.9 and 1.1 V, a3 comes from the supply step, and the start-up time is the latest first CK0 edge after EN of the 40 runs at the corner's supply. The bench then runs the model in Icarus at the 40 points and prints error_pct, the largest magnitude of f_model / f_transistor - 1, in percent. The points at 0.8 and 1.0 V are not used in the fit, so they test it. The row model_agreement holds error_pct to 2 % at every corner. The bench fits each band and runs the model at its points as soon as that band's process ends. Once a band's error, as printed, is over the model_agreement limit, read at run time from the locked limits, no further band starts and the bench ends its own running band processes. error_pct is then the largest error over the bands checked, and a line states how many were checked. A missing or unreadable limit fails the bench. On a design that meets the row every band runs.

Test mode
---------

In test mode the tester forces the tuning voltage on VTEST and reads the frequency as a count. While TEST_EN is low the test logic is held in reset, COUNT and DONE are 0 and CKT is low. When TEST_EN rises, tune_mux hands VCTRL from VTUNE to VTEST, the prescaler starts with the first CK0 rise, and the logic releases its reset into the REFCLK domain through two flip-flops. The divide-by-four of CKT is released from its own two-flop synchroniser in the CKT domain, so the phase of the divided clock follows the moment at which TEST_EN rose.

.. list-table:: Test sequence, in REFCLK cycles of 40 ns, cycle 0 being the first REFCLK rise after TEST_EN rises
   :header-rows: 1

   * - Event
     - Cycle
   * - reset released in the REFCLK domain
     - 1
   * - window opens (VTEST has settled, within 160 ns by the mux_settle row)
     - 5
   * - window closes
     - 21
   * - DONE rises, COUNT is final
     - 24

COUNT holds the rising edges of the divided clock (the VCO clock divided by eight) inside the 16-cycle window, so COUNT = f x 80 ns within one count and one count is 12.5 MHz (50 counts at 625 MHz). COUNT saturates at 255, far above the highest VCO frequency. DONE and COUNT hold until TEST_EN falls. If REFCLK stops, DONE never rises.

Tester procedure
~~~~~~~~~~~~~~~~

EN is held high and IBIAS applied throughout. For each band code b from 0 to 7 and each VTEST point v from 0.7 to 1.1 V in steps of 0.1 V, the tester repeats the following R times, for k = 0 to R - 1:

1. TEST_EN is driven low for at least three REFCLK cycles.
2. TEST_EN is raised (k + 0.5) x 40 ns / R after a REFCLK rising edge, so that the delays step evenly across one REFCLK period.
3. The tester waits for DONE (at most 25 REFCLK cycles, 1.0 us) and reads COUNT.

The frequency is f(b, v) = N / 80 ns, where N is the mean of the R counts. A single count has an error of up to one count, which the stepped delays reduce by averaging. The logic bench (``signoff run signoff/diaring.toml``, bench logic, with the behavioural model fitted at tt) reads the averages of 16 repeats at 12 frequencies whose fractional counts are spread over 0 to 1. With the typical table fitted on the resized stage, eleven of them are within the testbench's 0.1 count of f x 80 ns, and one is 0.125 count (631.25 MHz) off and stands as a listed miss of the testbench (tests/cases/logic_listed_misses.txt). The divided clock starts on a CKT edge, so each delay step moves its phase by whole VCO periods, and 40 ns is not a whole number of divided periods, so the 16 phases cover the divided period unevenly. Copies of the same testbench with Repeats set to 32 and 64, compiled with iverilog and run with vvp outside sign-off on the table fitted before the stage change, read at most 0.069 count off in both cases, and were not rerun on the later tables. The table's figures are the largest errors at the testbench's twelve frequencies and with its own timing: TEST_EN taken low as soon as DONE is read, and raised again at the stepped delay after the third REFCLK rise. Other frequencies and other repeat timings that the procedure allows give larger errors (Icarus runs of the shipped test logic with a free-running clock, outside sign-off).

.. list-table:: Averaging error against stepped repeats (logic testbench, its twelve frequencies and its timing; R = 16 on the resized stage's table, R = 32 and 64 on the table before the stage lost its cascode)
   :header-rows: 1

   * - Repeats R
     - Largest error of the average
     - KVCO max/min read on a band of constant KVCO
   * - 16
     - 0.125 count
     - 1.040
   * - 32
     - 0.069 count
     - 1.013
   * - 64
     - 0.069 count
     - 1.013

KVCO between adjacent points is (f(b, v + 0.1 V) - f(b, v)) / 0.1 V, and its max/min over the four intervals of a band is the figure that the specification limits to 2.0. An error e on each averaged count gives a KVCO error of up to 2 e x 12.5 MHz / ΔV. With ΔV = 0.1 V and the largest errors of the table, that is 31 MHz/V for R = 16 and 17 MHz/V for R = 32 or 64, or about 5 % and 3 % of the 600 MHz/V of the centre band. The overlap of bands b and b + 1 is (f(b, 1.1 V) - f(b + 1, 0.7 V)) divided by the larger of the two bands' spans f(b, 1.1 V) - f(b, 0.7 V), and the coverage is f(0, 0.7 V) at most 500 MHz and f(7, 1.1 V) at least 750 MHz.

Area
----

.. figure:: figures/ring_core.png

   ring_core as drawn by layout/ring_core.py (``make layout-figure``).

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - ring_core (four stages, eight banks, BAND inverters, reset switches, dummy buffer inputs)
     - 20,797 um2
     - drawn layout, ``signoff run signoff/ring_core.toml`` (ring_core.area_um2)
   * - diaring_test
     - 3,337 um2 of core, 136 cells
     - the stock OpenROAD flow on sky130_fd_sc_hd (flow bench, its log)
   * - vtoi (bias copies, V-to-I and degeneration, mirrors, power-down and start-up pulse)
     - 3,678 um2
     - drawn layout, ``signoff run signoff/vtoi.toml`` (vtoi.area_um2)
   * - tune_mux
     - 444 um2
     - drawn layout, ``signoff run signoff/tune_mux.toml`` (tune_mux.area_um2)
   * - clk_buffer, test_prescaler
     - not drawn
     - schematics with estimated wire loads

.. figure:: figures/vtoi.png

   vtoi as drawn by layout/vtoi.py (``make layout-figure``).

.. figure:: figures/tune_mux.png

   tune_mux as drawn by layout/tune_mux.py (``make layout-figure``).

The layouts of ring_core, vtoi and tune_mux pass DRC (KLayout and Magic) and LVS in ``signoff run signoff/ring_core.toml``, ``signoff run signoff/vtoi.toml`` and ``signoff run signoff/tune_mux.toml``, which also hold one row on each block alone at tt, ss_cold and ff_hot (ring_quadrature, vtoi_linearity on the extracted vtoi and mux_on_resistance on the extracted mux). Magic's extraction (capacitance only, ``make layout``) puts 28.4 to 29.4 fF of wire on each ring node.

Verification runs
-----------------

Every figure of this datasheet comes from the runs named beside it. The results tables come from one sign-off run of the clean repository (``.ci/run``, which runs ``make test``: the pytest tests, ``make layout`` and the four ``signoff run`` commands). Whole-VCO benches simulate the extracted ring_core, vtoi and tune_mux with clk_buffer and test_prescaler as schematics, and the block benches vtoi_dc, mux_settle and tune simulate the extracted vtoi and tune_mux. The logic bench simulates the test logic around the behavioural model, and the flow bench routes the test logic with the stock OpenROAD flow and times it with OpenSTA at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate.

The CPU table above sums, per bench and corner, the time from each run folder's first input to its last log, with the 30 mismatch samples of quad and run in the tt column, and for the model bench its own count of the CPU time of its ngspice processes. Every run is single-threaded, and the model bench starts a band only while a core is idle, so the eight cores carry about eight runs at a time and the file times are close to CPU time. By GNU time the whole ``.ci/run`` took 310.6 CPU-minutes and 40 min 49 s of wall time on 8 cores (commit 7d9dfd8), over the budgets of 200 CPU-minutes and 30 minutes, which stands in signoff/pending. The run before the power-down took 190.4 CPU-minutes and 25 min 21 s (commit 384c758). Planted faults rerun their rows in copies of the project, and their runs are the lines marked fault. The four planted faults, each a patch whose first lines say that it is a deliberate test bug, and the rows that catch them are:

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - two drain strips of the V-to-I's fixed-part copy drawn onto the cascode bias copy, with the schematic sized to match
     - function_typical (the centre band falls below 500 MHz)
   * - the tune mux's select inverter wired to VTUNE in place of TEST_EN, in the schematic and on the drawn gate bus, which bends the tuning curve
     - model_agreement
   * - two bank switches of ring_core drawn onto each other's plates
     - LVS of signoff/ring_core.toml
   * - a count window one REFCLK cycle long
     - logic_bench
