# diaring

diaring is an eight-band quadrature ring VCO for the half-rate CDR of a 1.25 Gb/s link, delivered as hard IP on SKY130. A degenerated V-to-I converter turns VTUNE into a stage current made of a fixed part and a part linear in VTUNE. A cascoded PMOS mirror hands that current to four pseudo-differential current-starved stages with cross-coupled latches, and a binary MIM bank on every ring node sets the band. Four buffers deliver the 0, 90, 180 and 270 degree clocks. In test mode a transistor divide-by-two prescaler and a small logic block count the VCO clock over 16 reference cycles, so that a tester can read the tuning curve.

```
VTUNE --+                                    BAND[2:0]
        |tune_mux|--VCTRL--|vtoi|--VBP,VBPC,VBN--|ring_core: 4 x ring_stage, 8 x band_bank|
VTEST --+    ^                ^                     |  P1  P3  N1  N3   (P2 P4 N2 N4 dummies)
          TEST_EN   IBIAS, EN                       |clk_buffer x 4|--CK0 CK90 CK180 CK270
                                                          | tap of CK0, gated by TEST_EN
                                                    |test_prescaler: TSPC /2|--CKT
                                      REFCLK --|diaring_test: /4, 16-cycle window|--COUNT[7:0], DONE
```

ring_core is drawn, and every bench simulates its extraction (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. Each figure below says which it comes from.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VTUNE | analog in | tuning from the loop filter, 0.7 to 1.1 V, a gate |
| VTEST | analog in | tuning forced by the tester in test mode |
| IBIAS | current in | 20 uA into an NMOS diode |
| EN | in | 1 runs the VCO. 0 holds the ring at P1 and P3 low, the other nodes high, with no stage current |
| TEST_EN | in | 1 selects VTEST, starts the prescaler and releases the test logic from reset |
| BAND[2:0] | in | band code, 0 lowest and 7 highest |
| REFCLK | in | 25 MHz test reference |
| CK0, CK90, CK180, CK270 | out | quadrature clocks |
| CKT | out | prescaler output (VCO clock divided by two) into the test logic |
| COUNT[7:0], DONE | out | test count of the last window and its valid flag (test logic) |

## Blocks

| File | Block |
|---|---|
| circuits/tune_mux.spice | lvt transmission gates selecting VTUNE or VTEST onto VCTRL |
| circuits/vtoi.spice | IBIAS diode and copies, degenerated V-to-I straight into the stage mirror diode, cascode bias, sink mirror, EN gating of the sinks |
| circuits/ring_stage.spice | one current-starved stage, a shared cascoded source, a sink per half and the latch |
| circuits/band_bank.spice | MIM bank of weights 1, 2 and 4 with nfet switches |
| circuits/ring_core.spice | four stages with the crossed wrap, eight banks, BAND inverters, reset switches, dummy buffer inputs |
| circuits/clk_buffer.spice | three-inverter clock buffer with a NAND tap |
| circuits/test_prescaler.spice | TSPC divide-by-two of the CK0 tap, stopped while TEST_EN is low |
| circuits/diaring_vco.spice | analog top, hierarchy only |
| layout/ring_core.py | draws ring_core (four stages in the order 1, 4, 2, 3, eight banks and their periphery) from the kit's layers into build/layout/ring_core.gds, and doc/figures/ring_core.png with `make layout-figure` |
| layout/merge_fingers.py | merges the parallel fingers of Magic's extraction of ring_core into multi-finger devices, keeping every capacitor |
| rtl/diaring_test.sv | divide-by-four, reset synchronisers, 4-cycle settle, 16-cycle window, 8-bit saturating count, DONE |

## Results

Every figure is from the schematic, and was made by `signoff run signoff/diaring.toml` (the sign-off run of `make test`) on a clean clone at 1.8 V and 27 C for tt, 1.62 V for ss and 1.98 V for ff, at 85 and -40 C. The run writes them to build/signoff/diaring/spec/values.csv. CPU is the time of the bench at tt on one core, from `signoff sim signoff/diaring.toml BENCH --corner tt` (quad includes its 30 mismatch samples).

| Row | Limit | tt | Worst other corner | Bench | CPU at tt |
|---|---|---|---|---|---|
| band_low (BAND 0 at VTUNE 0.7 V) | 500 MHz or less | 277.6 MHz | 468.9 MHz (ff_hot) | sweep | 692 s |
| band_high (BAND 7 at VTUNE 1.1 V) | 750 MHz or more | 1027.1 MHz | 809.1 MHz (ss_cold) | sweep | |
| band_overlap | 10 % or more | 56.1 % | 36.2 % (ss_hot) | sweep | |
| kvco_ratio (max/min in a band) | 2.0 or less, 1.5 stretch | 1.11 | 1.43 (ss_hot) | sweep | |
| pushing_mhz_per_v at 625 MHz | 500 MHz/V or less | 12.9 MHz/V | 137.0 MHz/V (ss_hot) | push | 95 s |
| supply_current at 625 MHz | 4 mA or less, tt only | 3.76 mA | | push | |
| quadrature (mean + 3 sigma, 30 samples) | 4 degrees or less, tt | 2.91 degrees | | quad | 1245 s |
| test_count (COUNT less f x 80 ns) | -1 to 1, tt | 0.22 | | testmode | 360 s |
| phase_noise at 1 MHz, an estimate | -90 dBc/Hz, stretch | -81.2 dBc/Hz | -78.7 dBc/Hz (ff_hot) | noise | 17 s |
| function_typical (BAND 4, VTUNE 0.9 V) | 500 to 750 MHz, tt | 534.2 MHz | | run | 16 s |
| function (least clock swing) | 90 % of VDD or more | 103.9 % | 101.7 % (ff_hot) | run | |
| startup (EN step and supply ramp) | 100 ns or less | 47.0 ns | 71.0 ns (ff_hot) | start | 31 s |
| model_agreement | 2 % or less | not built | | model | |
| logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | | not built | | logic, flow | |
| startup_static (project row) | 100 ns or less | 14.6 ns | 24.1 ns (ss_cold) | start_static | 58 s |
| vtoi_headroom (project row) | 0.75 V or more | 1.19 V | 0.84 V (ss_cold) | vtoi_dc | 2 s |
| vtoi_linearity (project row) | 1.1 or less | 1.046 | 1.072 (ff_cold) | vtoi_dc | |
| vtoi_fine_ratio (project row) | 1.33 or more | 1.60 | 1.47 (ff_hot) | vtoi_dc | |
| mux_on_resistance (project row) | 5 kohm or less | 0.79 kohm | 2.88 kohm (ss_cold) | mux_settle | 4 s |
| mux_settle (project row) | 160 ns or less | 145.9 ns | 150.5 ns (ss_hot) | mux_settle | |

The sweep takes 620 to 850 s at the other corners, because the slow bands need runs of up to 190 ns to settle within 0.1 %, so it is the longest part of the sign-off run (865 s for all benches on 8 cores). At 625 MHz the push bench chooses BAND 5 at VTUNE 0.93 V at tt and reads 631 MHz. The test count in BAND 4 at 0.9 V is 43 against 42.8 from the frequency measured in the same run.

The tuning curves at tt, from `make tuning` (the sweep bench, schematic, tt, 1.8 V, 27 C):

![tuning curves](doc/figures/tuning_tt.png)

The phase-noise figure is an estimate: the noise bench takes the stage current noise density from `.noise` on a replica of one stage's source and sink, and the edge time and current from the transient, as the specification describes. It is not a periodic noise analysis.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, Icarus Verilog 13 and the sky130A PDK under `$PDK_ROOT`. `signoff run signoff/diaring.toml` runs every bench at every corner of signoff/diaring.limits.toml (a locked copy of the specification's rows) and judges the rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row stands in signoff/pending, which also lists the parts of the specification that are not built yet. `make signoff` prints that list before the run.

The project's own rows in signoff/diaring.toml hold the review's runs: vtoi_dc (headroom and linearity of the V-to-I), mux_settle (VCTRL within 1 mV after TEST_EN moves, and the mux on resistance) and startup_static (oscillation from the static state of the crossed ring with EN high).

## Use

| Command | Does |
|---|---|
| `make tuning` | the tuning sweep at tt, a band-by-VTUNE table, and doc/figures/tuning_tt.png |
| `make test` | the pytest tests of the measurement scripts and the test logic, then `signoff run signoff/diaring.toml` |
| `make sim BENCH=quad CORNER=ss_cold` | one bench at one corner into build/ |

`.ci/run` installs what the tests use and then runs `make test`. The whole run takes about 20 minutes on 8 cores.

The decks are in benches/, and each bench's post step (`python3 -m measure BENCH`) reads the waveform tables that its deck writes and prints the combined figures (kvco_ratio, overlap_pct, error_deg, pushing_mhz_per_v, start_ns, count_error, pn_1mhz_dbc_hz). Every frequency is an average of eight periods, taken no earlier than 30 ns after EN rises and only once two successive eight-period averages agree within 0.1 %.

The design failures met so far, with their causes and fixes, are kept in *Design failures*, and the findings on the plan with the runs that cover them in *Design review*, both in doc/.
