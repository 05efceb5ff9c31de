# diaring

diaring is an eight-band quadrature ring VCO for the half-rate CDR of a 1.25 Gb/s link, delivered as hard IP on SKY130. A degenerated V-to-I converter turns VTUNE into a stage current made of a fixed part and a part linear in VTUNE. A PMOS mirror with a cascoded input hands that current to four pseudo-differential current-starved stages with cross-coupled latches, each fed by one long-channel source and a sink per half, and a binary MIM bank on every ring node sets the band. Four buffers deliver the 0, 90, 180 and 270 degree clocks. In test mode a transistor divide-by-two prescaler and a small logic block count the VCO clock over 16 reference cycles, so that a tester can read the tuning curve.

```
VTUNE --+                                    BAND[2:0]
        |tune_mux|--VCTRL--|vtoi|--VBP,VBN--|ring_core: 4 x ring_stage, 8 x band_bank|
VTEST --+    ^                ^                     |  P1  P3  N1  N3   (P2 P4 N2 N4 dummies)
          TEST_EN   IBIAS, EN                       |clk_buffer x 4|--CK0 CK90 CK180 CK270
                                                          | tap of CK0, gated by TEST_EN
                                                    |test_prescaler: TSPC /2|--CKT
                                      REFCLK --|diaring_test: /4, 16-cycle window|--COUNT[7:0], DONE
```

ring_core, vtoi and tune_mux are drawn, and every bench simulates their extractions (capacitance only). clk_buffer and test_prescaler are schematics with junction areas and estimated wire loads. Each figure below says which it comes from. The datasheet, doc/datasheet.rst, gives the pins, operating conditions, every row at every corner, the tester's procedure and the area.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VTUNE | analog in | tuning from the loop filter, 0.7 to 1.1 V, a gate |
| VTEST | analog in | tuning forced by the tester in test mode |
| IBIAS | current in | 20 uA into an NMOS diode |
| EN | in | 1 runs the VCO. 0 powers it down to leakage and holds the ring at P1 and P3 low, the other nodes high |
| TEST_EN | in | 1 selects VTEST, starts the prescaler and releases the test logic from reset |
| BAND[2:0] | in | band code, 0 lowest and 7 highest |
| REFCLK | in | 25 MHz test reference |
| CK0, CK90, CK180, CK270 | out | quadrature clocks |
| CKT | out | prescaler output (VCO clock divided by two) into the test logic |
| COUNT[7:0], DONE | out | test count of the last window and its valid flag (test logic) |

## Blocks

| File | Block |
|---|---|
| circuits/tune_mux.spice | lvt transmission gates selecting VTUNE or VTEST onto VCTRL, and the charge return on VTUNE for EN's rising edge |
| circuits/vtoi.spice | IBIAS diode and copies, degenerated V-to-I with a pedestal current straight into the stage mirror diode, cascode bias of the mirror input and sink copy, sink mirror, power-down on EN with a start-up pulse |
| circuits/ring_stage.spice | one current-starved stage, a shared source, a sink per half and the latch |
| circuits/band_bank.spice | MIM bank of weights 1, 2 and 4 with nfet switches |
| circuits/ring_core.spice | four stages with the crossed wrap, eight banks, BAND inverters, reset switches, dummy buffer inputs |
| circuits/clk_buffer.spice | three-inverter clock buffer with a NAND tap |
| circuits/test_prescaler.spice | TSPC divide-by-two of the CK0 tap, stopped while TEST_EN is low |
| circuits/diaring_vco.spice | analog top, hierarchy only |
| layout/ring_core.py | draws ring_core (four stages in the order 1, 4, 2, 3, eight banks and their periphery) from the kit's layers into build/layout/ring_core.gds, and doc/figures/ring_core.png with `make layout-figure` |
| layout/vtoi.py | draws vtoi (the IBIAS diode among its copies, the mirror input and sink copy interleaved, the degeneration legs between dummy legs, the V-to-I in a deep n-well of its own) into build/layout/vtoi.gds |
| layout/tune_mux.py | draws tune_mux (both paths alike, beside the select inverter) into build/layout/tune_mux.gds |
| layout/merge_fingers.py | merges the parallel fingers of Magic's extractions of ring_core and vtoi into multi-finger devices, keeping every capacitor |
| rtl/diaring_test.sv | divide-by-four released by its own CKT-domain synchroniser, reset synchronisers, 4-cycle settle, 16-cycle window, 8-bit saturating count, DONE |
| model/diaring_vco.sv | real-number timed SystemVerilog model of the analog top, read from a per-band coefficient table |
| model/ (Python, runs.sp) | the model bench: whole-VCO runs, the fit, the model in Icarus against the runs, and `make sweep` |
| benches/logic/ | self-checking testbench and reset test of diaring_test around the model, in Icarus |
| flow/ | the stock OpenROAD flow of diaring_test on sky130_fd_sc_hd, its SDC, and STA at three Liberty corners |

## Results

The figures come from `signoff run signoff/diaring.toml`, the sign-off run of `make test`, on a clean clone (`.ci/run`) of commit 7d9dfd8, at 1.8 V and 27 C for tt, 1.62 V for ss and 1.98 V for ff, at 85 and -40 C, with high passives at ss and low ones at ff. The later commits change documents and the pending list only. The run writes the figures to build/signoff/diaring/spec/values.csv. Every whole-VCO bench simulates the extracted ring_core and vtoi (capacitance only, parallel fingers merged) and the extracted tune_mux, with clk_buffer and test_prescaler as schematics, so the origin column says "extracted blocks" for those rows. The block benches vtoi_dc, mux_settle and tune simulate the extracted vtoi and tune_mux.

| Row | Limit | tt | Worst other corner | Origin | Bench |
|---|---|---|---|---|---|
| band_low (BAND 0 at VTUNE 0.7 V) | 500 MHz or less | 279.4 MHz | 427.0 MHz (ff_hot) | extracted blocks | sweep |
| band_high (BAND 7 at VTUNE 1.1 V) | 750 MHz or more | 1071.8 MHz | 770.3 MHz (ss_cold) | extracted blocks | sweep |
| band_overlap | 10 % or more | 57.0 % | 46.0 % (ss_hot) | extracted blocks | sweep |
| kvco_ratio (max/min in a band) | 2.0 or less, 1.5 stretch | 1.19 | 1.30 (ss_hot) | extracted blocks | sweep |
| pushing at 625 MHz | 500 MHz/V or less | 77.1 MHz/V | 385.9 MHz/V (ss_cold) | extracted blocks | push |
| supply_current at 625 MHz | 4 mA or less, tt only | 3.55 mA |  | extracted blocks | push |
| quadrature (mean + 3 sigma, 30 samples) | 4 degrees or less, tt | 3.32 degrees |  | extracted blocks | quad |
| test_count (COUNT less f x 80 ns) | -1 to 1, tt | -0.37 |  | extracted blocks | testmode |
| phase_noise at 1 MHz, an estimate | -90 dBc/Hz, stretch | -82.3 dBc/Hz | -80.0 dBc/Hz (ff_hot) | extracted blocks | noise |
| function_typical (BAND 4, VTUNE 0.9 V) | 500 to 750 MHz, tt | 566.4 MHz |  | extracted blocks | run |
| function (least clock swing) | 90 % of VDD or more | 104.2 % | 102.1 % (ff_hot) | extracted blocks | run |
| startup (EN step, supply ramp with EN high, EN after a ramp with EN low) | 100 ns or less | 41.2 ns | 52.1 ns (ss_cold) | extracted blocks | start |
| model_agreement (largest model error over 40 points) | 2 % or less | 0.10 % | 0.20 % (ff_hot) | extracted blocks and model | model |
| logic_bench (failed checks) | 0 | 0 |  | model | logic |
| logic_reset (unknown outputs) | 0 | 0 |  | model | logic |
| flow_routing (violations after detailed routing) | 0 | 0 |  | routed test logic | flow |
| flow_setup (worst of ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95, 5 % derate) | 0 ns or more | 0.159 ns |  | routed test logic | flow |
| flow_hold (worst of the same corners) | 0 ns or more | 0.039 ns |  | routed test logic | flow |
| standby_current (project row, EN low, TEST_EN low and high) | 10 uA or less | 0.04 uA | 7.31 uA (ff_hot) | extracted blocks | standby |
| tune_bandwidth (project row, VTUNE 0.7 V) | 10 MHz or more | 21.0 MHz | 18.2 MHz (ff_hot) | extracted vtoi | tune |
| stage_headroom (project row) | 0.8 or more | 1.330 | 0.915 (ss_hot) | extracted blocks | headroom |
| supply_margin (project row) | 3.6 mA or less, tt | 3.55 mA |  | extracted blocks | push |
| freq_spread (project row, 30 samples) | sigma/mean 0.015 or less, tt | 0.0203 |  | extracted blocks | run |
| band_low_3sigma (project row) | 478 MHz or less | 279.4 MHz | 427.0 MHz (ff_hot) | extracted blocks | sweep |
| band_high_3sigma (project row) | 785 MHz or more | 1071.8 MHz | 770.3 MHz (ss_cold) | extracted blocks | sweep |
| quad_frequency (project row, 30 samples) | 615 to 635 MHz, tt | 630.0 MHz at the farthest sample |  | extracted blocks | quad |
| push_frequency (project row) | 615 to 635 MHz | 625.1 MHz | 626.6 MHz (ff_hot) | extracted blocks | push |
| prescaler_ratio (project row) | 1.999 to 2.001 | 2.00000 | 1.99984 (ff_cold) | extracted blocks | prescale |
| startup_static (project row, static state with EN high, VTUNE 0.7 V, BAND 0 and 7) | 100 ns or less | 10.7 ns | 28.8 ns (ss_hot) | extracted blocks | start_static |
| vtoi_headroom (project row) | 0.75 V or more | 1.117 V | 0.777 V (ss_cold) | extracted vtoi | vtoi_dc |
| vtoi_linearity (project row) | 1.1 or less | 1.041 | 1.069 (ff_cold) | extracted vtoi | vtoi_dc |
| vtoi_fine_ratio (project row) | 1.33 or more | 1.77 | 1.67 (ss_hot) | extracted vtoi | vtoi_dc |
| mux_on_resistance (project row) | 5 kohm or less | 0.87 kohm | 3.19 kohm (ss_cold) | extracted tune_mux | mux_settle |
| mux_settle (project row) | 160 ns or less | 153.0 ns | 154.2 ns (ff_cold) | extracted tune_mux and vtoi | mux_settle |

On their own configurations the drawn blocks read, at tt, ss_cold and ff_hot, ring_quadrature 0.42, 0.25 and 0.41 degree, vtoi_linearity on the extracted vtoi 1.041, 1.015 and 1.049, and mux_on_resistance on the extracted mux 0.87, 3.19 and 0.41 kohm (the same run's `signoff run` of signoff/ring_core.toml, signoff/vtoi.toml and signoff/tune_mux.toml, each SIGNOFF PASS).

The run's values.csv labels every row of signoff/diaring.toml "schematic", while its notes list the blocks simulated without a layout (tune_mux, vtoi, clk_buffer, test_prescaler and the sampling flip-flop), so ring_core in the whole-VCO benches is the extracted one. That label stands in signoff/pending as a 'tool:' row, and this table's origin column stands in for it.

Two project rows are not met and stand in signoff/pending with their figures and attempt records. band_high_3sigma reads 770.3 MHz at ss_cold against 785 MHz (775.7 MHz before the power-down): BAND 7 at 1.1 V at ss_cold and the supply current at 625 MHz at tt follow the stage current together, and supply_margin was kept, and the mirror input's fingers, drawn at the sink copy's 5.72 um so that the two interleave, carry a little more current per um against the 7.15 um stage sources. freq_spread reads 2.03 % against 1.5 %. It read 1.65 % before the power-down and 1.56 % in the sign-off run of the first power-down commit (c91ba72), and what raised it in the second was not found, so the issue's requirement that it not grow is not met. At 625 MHz the push bench settles in BAND 5 and reads 625.1 MHz at tt, and the test count in BAND 4 at 0.9 V is within 0.37 count of the frequency measured in the same run.

The tuning curves at tt: the points are the sweep bench at tt (extracted core, 1.8 V, 27 C, `make tuning`) and the lines the model fitted at tt by `make sweep`, 101 points per band, both on the resized stage before the power-down and the drawn vtoi and tune_mux, and not redrawn since (the sign-off run's BAND 0 at 0.7 V is 1.8 % lower and BAND 7 at 1.1 V 0.6 % lower at tt):

![tuning curves](doc/figures/tuning_tt.png)

## Layout

ring_core is drawn by layout/ring_core.py from the kit's layers: the four stages in the order 1, 4, 2, 3 with the crossed wrap, each stage's source in four rows over its two sink halves, which are common-centroid across eight rows (ABBAABBA), and its switch and latch rows facing each other across shared gate buses at the foot of the stage. The ring nodes run on met4 lanes over the switch rows and drop straight into one column of MIM units per node below the stages, with each bank's switches, reset switches and dummy buffer inputs under its column and the BAND inverters at the corner. Every device has a shorted dummy finger at each end. `signoff run signoff/ring_core.toml` finds zero DRC errors (KLayout and Magic) and an LVS match, and holds the systematic quadrature error of the extracted core alone (BAND 5, VTUNE 0.9 V, vtoi bias, clk_buffer loads on P1, P3, N1 and N3) to 0.5 degree: it reads 0.42 degree at tt, 0.25 at ss_cold and 0.41 at ff_hot (the sign-off run named under Results; 0.32, 0.26 and 0.37 before the power-down, whose vtoi schematic the ring_quad bench biases the core from). The figure moves by 0.1 to 0.3 degree with small changes of the bank unit or of the pmos switches' finger count (0.65 degree at ff_hot with eight fingers, twelve are drawn), so it has less margin than that suggests (*Design failures*).

![ring_core layout](doc/figures/ring_core.png)

The figure is drawn by `make layout-figure`. ring_core.area_um2 is 20,797 and ring_core.wiring_fF is 2,274 (from the same run). Summed over every capacitor on a net in Magic's extraction (`make layout`), each ring node carries 30.4 to 31.8 fF (48 to 50 fF before the redraw of the stage without its cascode), each stage rail 55 fF and each sink node 38 to 43 fF. Magic extracts one transistor per finger, which made the run bench seven times slower. `make layout` therefore merges the parallel fingers into multi-finger devices and keeps every capacitor (layout/merge_fingers.py, 1209 fingers into 205 devices), and both configurations simulate that netlist. On the run bench at tt the merged netlist read 458.1 MHz against 457.3 MHz for one device per finger (an earlier drawing).

vtoi and tune_mux are drawn by layout/vtoi.py and layout/tune_mux.py, each importing the device drawing of layout/ring_core.py. In vtoi the IBIAS diode shares two bias rows with its copies, the second row being the first turned about the centre so that the diode, the fixed copy and the cascode bias copy have one centroid, with the pedestal at the two row ends. The mirror input and the sink copy interleave in one diffusion of 16 fingers of 5.72/0.5 um in a symmetric order, and their cascodes follow the same order in islands of one and two fingers. The four degeneration legs sit as dummy, XR1, XR3, XR4, XR2, dummy, so both series pairs share a centroid. The V-to-I device, whose body is its source, sits in a p-well of its own in a deep n-well. tune_mux draws its two paths as one drawing shifted by whole gate-riser pitches, with VCTRL strapped half way between them, so both load VCTRL alike. `signoff run signoff/vtoi.toml` and `signoff run signoff/tune_mux.toml` find zero DRC errors (KLayout and Magic) and an LVS match, and hold vtoi_linearity on the extracted vtoi alone and mux_on_resistance on the extracted mux alone at tt, ss_cold and ff_hot. Their figures and areas are in the datasheet. Every whole-VCO bench of signoff/diaring.toml simulates all three extractions, vtoi with its parallel fingers merged by `make layout` and tune_mux as Magic extracts it.

![vtoi layout](doc/figures/vtoi.png) ![tune_mux layout](doc/figures/tune_mux.png)

## Crossings

The crossings were rerun on the resized stage, before the power-down and before vtoi and tune_mux were drawn, and were not rerun since. They used a scratch configuration (not committed) that adds six corners outside the CI corners to signoff/diaring.toml, one bench at one corner at a time (`signoff sim CONFIG BENCH --corner CORNER --samples 0`), for the sweep, push, run, start, start_static, headroom, prescale, vtoi_dc and mux_settle benches. The ss corners have high passives and the ff corners low ones, except where the corner says otherwise. Every figure is from the extracted core, except vtoi_dc and mux_settle, which simulate the vtoi and tune_mux schematics.

| Row | Limit | ff, 1.62 V, 85 C | ff, 1.62 V, -40 C | ss, 1.98 V, -40 C | ss, 1.98 V, 85 C | ss, low passives, 1.62 V, -40 C | ff, high passives, 1.98 V, 85 C |
|---|---|---|---|---|---|---|---|
| band_low | 500 MHz or less | 428.6 MHz | 323.4 MHz | 188.2 MHz | 246.5 MHz | 248.6 MHz | 314.2 MHz |
| band_high | 750 MHz or more | 1269.0 MHz | 1146.6 MHz | 893.4 MHz | 1002.5 MHz | 881.8 MHz | 1201.3 MHz |
| band_overlap | 10 % or more | 58.4 % | 66.6 % | 53.4 % | 44.1 % | 70.6 % | 36.5 % |
| kvco_ratio | 2.0 or less | 1.30 | 1.26 | 1.13 | 1.16 | 1.38 | 1.11 |
| pushing | 500 MHz/V or less | 114.9 MHz/V | 164.1 MHz/V | 64.4 MHz/V | 38.0 MHz/V | 412.2 MHz/V | 13.1 MHz/V |
| function | 90 % or more | 104.0 % | 104.9 % | 103.8 % | 103.5 % | 106.4 % | 102.3 % |
| startup | 100 ns or less | 74.1 ns | 28.4 ns | 34.0 ns | 76.4 ns | 32.0 ns | 73.2 ns |
| startup_static | 100 ns or less | 14.3 ns | 15.4 ns | 19.8 ns | 23.7 ns | 18.0 ns | 14.8 ns |
| stage_headroom | 0.8 or more | 0.77 | 1.07 | 2.15 | 1.33 | 0.95 | 1.37 |
| vtoi_headroom | 0.75 V or more | 1.06 V | 0.92 V | 1.13 V | 1.30 V | 0.7502 V | 1.46 V |
| vtoi_linearity | 1.1 or less | 1.054 | 1.030 | 1.046 | 1.056 | 1.020 | 1.065 |
| vtoi_fine_ratio | 1.33 or more | 1.68 | 1.89 | 1.87 | 1.68 | 2.02 | 1.61 |
| mux_settle | 160 ns or less | 157.4 ns | 152.0 ns | 139.8 ns | 148.2 ns | 146.9 ns | 147.9 ns |
| push_frequency | 615 to 635 MHz | 625.2 MHz | 625.4 MHz | 625.0 MHz | 625.0 MHz | 626.3 MHz | 626.0 MHz |
| prescaler_ratio | 1.999 to 2.001 | 2.0000 | 1.9999 | 2.0000 | 1.9999 | 2.0000 | 2.0001 |

kvco_ratio (1.38 at worst) and vtoi_linearity (1.065 at worst) hold at every crossing. vtoi_headroom at ss with low passives, 1.62 V and -40 C reads 0.7502 V, met by 0.2 mV now that the mirror input is wider (0.727 V before). stage_headroom misses at ff with low passives, 1.62 V and 85 C (0.77, 0.52 before the stage was resized) and stands in signoff/pending. Pushing at ss with low passives, 1.62 V and -40 C reads 412.2 MHz/V (497.1 MHz/V before). The band edges are worst at the CI corners (BAND 7 at 1.1 V is lowest at ss_cold, which has high passives, and BAND 0 at 0.7 V highest at ff_hot).

## Phase noise

The phase-noise figure is an estimate: the noise bench takes the stage current noise density from `.noise` on a replica of one stage's source and sink, biased from its own vtoi, and the edge time and current from the transient, as the specification describes. It is not a periodic noise analysis. The replica is the built stage's source of 48 fingers of 7.15/0.5 um, with its drain 0.3 V below the supply, and one sink half. At tt it reads -82.3 dBc/Hz, and -80.0 dBc/Hz at ff_hot, the worst corner (the sign-off run named under Results). A `.noise` device summary of the same replica at 1 MHz (the noise deck of `signoff sim signoff/diaring.toml noise --corner tt` on the built design, rerun in ngspice with its per-device summary) puts the three largest parts of the stage current noise, averaged over sink and source, in the VBN diode XMNVBN (62.8 %), the mirror input XMPIN (9.3 %) and the stage sink itself (8.7 %), followed by the IBIAS diode XMBD (7.4 %) and the fixed copy XMFIX (6.1 %). Most of the VBN diode's part is flicker noise. Three attempts at the -90 dBc/Hz stretch goal (a VBN diode of sixteen fingers, a filter on the IBIAS copies, longer sinks) gained 1.6 and about 1.4 dB in two of them and lost 0.6 dB in the third, at costs that supply_margin or tune_bandwidth could not carry, and are recorded in the phase_noise_stretch attempt records, so the row stays printed with its best figure.

## Model

model/diaring_vco.sv gives, in each band, a frequency in MHz of a0 + a1 v + a2 v^2 + a3 (VDD - VDD0), where v is VTEST in test mode and VTUNE otherwise, and its four clocks a quarter period apart. While EN is low it holds CK0 and CK90 high, CK180, CK270 and CKT low, as the powered-down transistors do, and after EN rises it waits the start-up time of its table, which the model bench takes from the same runs and so includes the bias chain's start. At each corner the model bench runs the whole VCO in ngspice, with ring_core, vtoi and tune_mux extracted, at VTUNE 0.7 to 1.1 V in 0.1 V steps and at 0.9 V with every supply 50 mV higher, in every band. It fits the parabola through 0.7, 0.9 and 1.1 V, takes a3 from the supply step, runs the model in Icarus at the same points and prints error_pct, the largest model error. The points at 0.8 and 1.0 V are not used in the fit. Each band is fitted and checked as soon as its own ngspice process ends. Once a band's error, as printed, is over the model_agreement limit (read at run time from signoff/diaring.limits.toml), no further band starts, the bench ends its own running band processes and prints the largest error of the bands checked with a line saying how many were checked. A missing or unreadable limit fails the bench, and on a design that meets the row every band runs. The worst error is 0.10 % at tt, and 0.09 to 0.19 % at the other corners (the sign-off run of `.ci/run` named under Results). `make sweep` last fitted the model at tt to within 0.10 % on the resized stage and wrote its 808 points, and model/diaring_vco_tt.coef is the typical table that it writes.

## Test logic

diaring_test holds its dividers and window in reset while TEST_EN is low. When TEST_EN rises, its REFCLK domain leaves reset through two flip-flops, waits 4 cycles for VTEST to settle, opens the window for 16 cycles and raises DONE 3 cycles after it closes. The divide-by-four of CKT leaves reset through its own two-flop synchroniser on CKT, so its phase at the window opening follows the delay from REFCLK to TEST_EN, and repeated windows with that delay stepped across one REFCLK period can be averaged. The logic bench runs the self-checking testbench around the model in Icarus, with the typical table and a band of constant KVCO of its own: the count against the model in every band, window and DONE timing, TEST_EN falling mid-window, REFCLK stopping, the averaged tester procedure, and a reset test that counts unknown outputs. With 16 repeats and the typical table fitted on the resized stage, eleven of the twelve averages are within 0.1 count of f x 80 ns, and one (0.125 count off) stands as a listed miss of the testbench in tests/cases/logic_listed_misses.txt, which is printed and does not fail the row. The datasheet gives the error for other repeat counts. flow/run.sh runs the stock OpenROAD flow for sky130hd and OpenSTA at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate. Its SDC clocks CKT at half the highest VCO frequency of the corner plus 10 % (1.03 GHz at ss and 1.6 GHz at ff, the design budget's figures, above every frequency measured here) and REFCLK at 25 MHz, and times the divider's synchronised reset as recovery and removal.

## CPU time

The clean-clone `.ci/run` of commit 7d9dfd8 (8 cores, empty HOME) took 40 min 49 s of wall time and 310.6 CPU-minutes (GNU time: 18519 s user, 117 s system), over the budgets of 30 minutes and 200 CPU-minutes, and that stands in signoff/pending. The run of 384c758, before the power-down, took 25 min 21 s and 190.4 CPU-minutes. Every bench's runs take 1.4 to 2.5 times as long as then (the datasheet gives each bench's time per corner): the model bench 1.4 times, the sweep 1.5, the quad bench's 30 samples 1.5, the run bench's samples 1.9, headroom 2 and noise 2.5. One model-bench band (BAND 4 at tt, its six runs in one ngspice process, run by hand from a copy of the model bench's folder) took 86.1 s of CPU time, against 85.2 s before the power-down, 82.3 s with the power-down on the vtoi schematic and 108.7 s on the drawn vtoi before the charge return on VTUNE, so the model bench's runs no longer wait for VTUNE. The run bench at tt took 39 s with the three extractions, 35 s with the mux schematic and 42 s with the vtoi schematic (`signoff sim ... run --corner tt --samples 0` on scratch configurations), so the extractions are not what made the runs slower, and where the time goes was not found.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, Icarus Verilog 13, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, which must be set, and the sky130A PDK under `$PDK_ROOT`. `signoff run signoff/diaring.toml` runs every bench at every corner of signoff/diaring.limits.toml (a locked copy of the specification's rows) and judges the rows. `signoff run signoff/ring_core.toml`, `signoff run signoff/vtoi.toml` and `signoff run signoff/tune_mux.toml` judge the drawn blocks on their own: DRC, LVS, the extraction and one row on the block alone (ring_quadrature, vtoi_linearity and mux_on_resistance) at tt, ss_cold and ff_hot. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row stands in signoff/pending, which also lists the project's own open items: the misses at the crossings, the stretch goal and the sign-off command's own labels. `make signoff` prints that list before the run.

The project's own rows in signoff/diaring.toml hold the review's runs: stage_headroom (the headroom bench at BAND 7 and VTUNE 1.1 V: the smaller of the stage source's vsd at the middle of the rising edge of P2 and the P sink's vds at the middle of its falling edge, each over the saturation voltage of a replica finger on the running bias, at least 0.8), supply_margin (the push bench's supply current at tt, at most 3.6 mA), vtoi_dc (headroom and linearity of the V-to-I), mux_settle (VCTRL within 1 mV after TEST_EN moves, and the mux on resistance), startup_static (oscillation from the static state of the crossed ring with EN high, at VTUNE 0.7 V in BAND 0 and 7), freq_spread with the 3 sigma band edges, quad_frequency and push_frequency (the 625 MHz searches), prescaler_ratio (the prescale bench at BAND 7 and VTEST 1.1 V), standby_current (the standby bench: the supply current with EN held low for the whole run, with TEST_EN low and with it high, at most 10 uA) and tune_bandwidth (the tune bench: the -3 dB bandwidth from VCTRL to the mean of the stage source and sink currents at VTUNE 0.7 V, at least 10 MHz).

Four planted faults are [[fault]] entries, each a patch in tests/faults whose first lines say that it is a deliberate test bug.

| Fault | Configuration | Caught by |
|---|---|---|
| two drain strips of the V-to-I's fixed-part copy drawn onto the cascode bias copy, with the schematic sized to match (four fingers in place of eight) | signoff/diaring.toml | function_typical at tt |
| the tune mux's select inverter takes VTUNE in place of TEST_EN, in the schematic and on the drawn gate bus, which bends the tuning curve inside the VTUNE range | signoff/diaring.toml | model_agreement |
| the count window is one REFCLK cycle long | signoff/diaring.toml | logic_bench |
| two bank switches land on each other's switched plates | signoff/ring_core.toml | LVS |

## Use

| Command | Does |
|---|---|
| `make layout` | draws ring_core, vtoi and tune_mux into build/layout, extracts ring_core and vtoi with `signoff extract` and merges their parallel fingers into build/layout/ring_core_merged.spice and vtoi_merged.spice |
| `make layout-figure` | doc/figures/ring_core.png, vtoi.png and tune_mux.png from the same scripts |
| `make tuning` | the tuning sweep at tt, a band-by-VTUNE table, and doc/figures/tuning_tt.png with the curves of the last `make sweep` over it (the plot needs matplotlib, which the venv of `.ci/run` holds: `make tuning PYTHON=build/venv/bin/python`) |
| `make sweep` | fits the model at tt with the model bench, runs 101 VTUNE points per band through it into build/sweep/sweep_tt.csv and sweep_tt.png, and rewrites model/diaring_vco_tt.coef (needs matplotlib: `make sweep PYTHON=build/venv/bin/python`) |
| `make flow` | the stock OpenROAD flow and STA of the test logic into build/flow |
| `make test` | the pytest tests of the measurement scripts, the ring_quad measurement on ideal clocks, the finger merge and the test logic, then `make layout` and the four sign-off runs |
| `make sim BENCH=quad CORNER=ss_cold` | one bench at one corner into build/ |

`.ci/run` installs what the tests use and then runs `make test`. On a clean clone with 8 cores it took 40 min 49 s (CPU time above).

The decks are in benches/, and each bench's post step (`python3 -m measure BENCH`) reads the waveform tables that its deck writes and prints the combined figures (kvco_ratio, overlap_pct, error_deg, pushing_mhz_per_v, start_ns, count_error, pn_1mhz_dbc_hz). Every frequency is an average of eight periods, taken no earlier than 30 ns after EN rises and only once two successive eight-period averages agree within 0.1 %. The sweep, push, quad and run decks and the model bench stop each run as soon as their own check finds two averages within 0.08 %, so the post step's rule holds when it reads them.

The design failures met so far, with their causes and fixes, are kept in *Design failures*, and the findings on the plan with the runs that cover them in *Design review*, both in doc/.
