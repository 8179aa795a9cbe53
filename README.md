# sukcco

sukcco is a readout for an unbiased MEMS microphone capsule on IHP SG13G2, made for a wearable voice-detection chip. The capsule is wired directly between two adjacent phases of a current-starved, five-stage inverter ring (the cross-connected sensor), so its capacitance sets the ring frequency and no charge pump or high-ohmic bias is needed. The front end can therefore be powered down between listening windows. Each ring phase clocks a 5-bit Gray counter, and a 2.75 MHz frame clock samples, differences and sums the five counts into an 8-bit frame count, a first-order noise-shaping quantization of the ring phase.

The circuit follows the cross-connected sensor of "An Unbiased MEMS Capacitance-Controlled Oscillator as a Microphone for HMI Applications" (Austrochip 2022), sections II and III.

## Block diagram

```
            vdda                 vdda
             |                    |
 iref ---> [bias] --vbp,vbc--> [header] --vring--+-- [decap]
             ^                    ^              |
 en -------> [pdn] ---------------+--------------+
             ^  pre                              |
             |                           [ring, 5 inverters]
             |                             ph1   ph2   ph1..ph5
             |                              |     |       |
             |                          sns_bp  sns_mb  [restore] x5
             |                              |     |       |
             |                          [capsule, off chip]
             |                                            v  clk1..clk5
 clk_frame, rst_n, en -----------------------------> [sukcco_frame] --> frame_count[7:0], frame_valid
             +----------------------------------------------- pre
```

| cell | source | contents |
|---|---|---|
| sukcco_ring | `ip/sukcco_ring.sp` | five inverters on the starved rail `vring`, sized for evenly spaced rising edges, drawn |
| sukcco_header | `ip/sukcco_header.sp` | cascoded PMOS current source from vdda to vring, drawn |
| sukcco_restore | `ip/sukcco_restore.sp` | level restorer from the vring swing to vdda logic levels, five instances, drawn |
| sukcco_bias | `ip/sukcco_bias.sp` | iref input diode with rppd degeneration, header and cascode gate bias, cap_cmim on vbp |
| sukcco_pdn | `ip/sukcco_pdn.sp` | power-down switches, rail pre-charge and defined start state |
| sukcco_decap | `ip/sukcco_decap.sp` | cap_cmim from vring to vss |
| sukcco_analog | `ip/sukcco_analog.sp` | the analog top with its pins and the estimated pad loads |
| sukcco_frame | `rtl/sukcco_frame.sv` | counters, synchronisers, differences, sum, `frame_valid` and `pre` |
| sukcco_gray_counter | `rtl/sukcco_gray_counter.sv` | 5-bit Gray counter on one phase |

## Pins

| pin | direction | function |
|---|---|---|
| vdda | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | logic supply, 1.08 to 1.32 V |
| vss | ground | common ground and substrate |
| iref | input | 5 uA reference current into the pin, shunted to vss in power-down |
| en | input | high runs the front end, low powers it down |
| sns_bp | analog | capsule backplate, ring phase 1 |
| sns_mb | analog | capsule membrane and substrate, ring phase 2 |
| clk_frame | input | 2.75 MHz frame clock |
| rst_n | input | asynchronous reset of the logic, active low |
| frame_count[7:0] | output | rising edges of all five phases in the last frame |
| frame_valid | output | high while frame_count is new, from the first count of a frame that began at least 28 frame periods (10.2 us) after en and rst_n both went high, and cleared at once by a low en or rst_n |

## Results

All figures below come from the run of `.ci/run` on a clean clone of commit 348a043 (`signoff run signoff/sukcco.toml`, 2026-12-22), whose sign-off verdict is SIGNOFF OPEN. In every bench the ring, header and restorers are extracted from their drawn layouts, and the bias, power-down and decap cells, which are not drawn, are on their schematics with the estimated pad loads. signoff labels these figures "schematic" because part of the netlist is schematic. The `restore` rows simulate the extracted restorer alone.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| f0 | rest frequency, capsule at 0.8 pF (MHz) | 8 to 30 | 20.172 | 18.383 | 21.499 |
| k | rest sensitivity from +9 fF and -9 fF steps (kHz/fF) | at least 6 | 14.70 | 14.64 | 13.78 |
| k_mismatch | worst of 20 mismatch samples (kHz/fF) | at least 6 | 14.64 | | |
| ccs_gain | cross-connected over grounded sensitivity | at least 1.5 | 3.35 | | |
| settle | enable to a period within 1% (us) | at most 10 | 1.057 | 0.895 | 1.082 |
| idd | supply current, reference counted (uA) | at most 150 | 67.3 | | |
| ipd | power-down current (uA) | at most 1 | | | 0.264 |
| function_typical, function | mean count error over 16 frames (counts a frame) | at most 0.5 | 0.016 | 0.001 | 0.003 |
| sense_settled | difference of the two +9 fF windows (%) | at most 0.1 | 0.0003 | 0.0010 | 0.00003 |
| edge_spread | largest distance of a restored rising edge from an even set (cycles) | at most 0.03 | 0.0117 | 0.0178 | 0.0132 |
| edge_spread_mismatch | worst of 20 mismatch samples (cycles) | at most 0.03 | 0.0141 | | |
| pd_rail | ring rail 3 us after power-down from running (mV) | at most 10 | 0.0014 | 0.0008 | 0.0056 |
| restore_static | static vdda current of one restorer (nA) | at most 20 | 0.12 | 0.009 | 7.86 |
| restore_edges | missing or extra edges and runts of one restorer | 0 | 0 | 0 | 0 |
| logic_bench | failures of the logic testbench | 0 | 0 | | |
| logic_reset | unknown outputs after reset | 0 | 0 | | |

An empty cell is a corner at which the specification sets no limit for that row. The rows `edge_spread`, `edge_spread_mismatch`, `sense_settled`, `pd_rail`, `restore_static` and `restore_edges` are the project's own. Over the 20 mismatch samples k ranges from 14.64 to 14.93 kHz/fF and the edge spread from 0.0077 to 0.0141 cycle.

| figure of the `sense` run | tt | slow | fast |
|---|---|---|---|
| restored rising edges clk1 to clk5 (cycles after clk1) | 0, 0.601, 0.215, 0.807, 0.395 | 0, 0.621, 0.229, 0.811, 0.394 | 0, 0.580, 0.195, 0.800, 0.391 |
| ring rail vring (V) | 0.663 | 0.700 | 0.618 |
| rail dip at the capsule edges (mV) | 9.8 | 9.2 | 10.9 |
| drop across the header source device and its cascode (V) | 0.216, 0.321 | 0.189, 0.191 | 0.245, 0.457 |
| vdda current (uA) | 62.3 | 59.3 | 66.1 |
| ph1 swing (V) | 0.007 to 0.649 | 0.005 to 0.689 | 0.011 to 0.600 |
| ph2 swing (V) | -0.118 to 0.749 | -0.188 to 0.851 | -0.057 to 0.659 |

The `grounded` run at tt gives 20.18 MHz and 14.57 kHz/fF for the cross-connected capsule at 62.3 uA, and 21.68 MHz and 4.35 kHz/fF for the grounded capsule at 62.6 uA, with the same ring and header.

The `whole` run gives settled ring periods of 49.54, 54.38 and 46.47 ns at tt, slow and fast, and 26 valid frames at each corner. At tt the last 16 frames average 36.69 counts against 36.70 expected. The pre-charge pulse lasts 546 ns.

The `powerdown` run drives en low after 3 us of running and holds vring at 1.4 uV at tt and 5.6 uV at fast 3 us later, with the iref pin at 1.7 mV.

The drawn cells pass DRC and LVS in their own configurations (`signoff/sukcco_ring.toml`, `signoff/sukcco_header.toml` and `signoff/sukcco_restore.toml`, SIGNOFF PASS in the same CI run), each with one row on the cell alone, judged on the extracted layout. The header row uses the schematic bias for its gate voltages.

| cell | size (um) | extracted wiring (fF) | row | limit | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| sukcco_ring | 18.02 x 14.41 | 22.4 | `ring_edge_spread`, raw phase crossings on a 50 uA rail (cycles) | at most 0.05 | 0.0133 | 0.0225 | 0.0115 |
| sukcco_header | 44.28 x 9.84 | 87.0 | `header_compliance`, current change over vring 0.45 to 0.78 V (%) | at most 1 | 0.115 | 0.275 | 0.066 |
| sukcco_restore | 8.43 x 9.38 | 8.8 | `restore_edges`, missing or extra edges at 28 MHz | 0 | 0 | 0 | 0 |

The planted faults each fail their check in the same run: `sns_mb_on_ph3` fails `k`, `no_vring_pulldown` fails `pd_rail`, and `ph2_missing_via` fails the ring's LVS. The pictures of the layouts are `doc/layout_ring.png`, `doc/layout_header.png` and `doc/layout_restore.png`.

Rows and parts that are not built yet are listed with their reasons in `signoff/pending`, which CI prints: the model and its rows (`sqnr`, `model_agreement`, the project row `sqnr_any_f0` and the stretch row `snr_a`), the OpenROAD flow of the logic and its rows (`setup_slack`, `hold_slack`, `route`), the datasheet, the Gray-code fault of the logic, and the model figure that the `sns_mb_on_ph3` fault must also move. The crossings, the mode-change runs and the design failures met on the way are in `doc/design_notes.md`.

## Use

The project needs ngspice with its `d_cosim` model, Icarus Verilog, GNU make, Python 3 with numpy, scipy, matplotlib, pytest and gdstk, the IHP SG13G2 PDK under `PDK_ROOT`, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `FLOW_HOME` (with OpenROAD and Yosys), and `signoff`, the sign-off command of this machine. `signoff` runs the benches at every corner, extracts the drawn cells, checks their DRC and LVS, judges each row against the locked limits of the specification and prints a verdict in its last line. Only SIGNOFF PASS is signed off.

```
make
```

builds the logic, draws the layouts and runs the whole circuit at typical (the `sense`, `grounded`, `whole` and `powerdown` benches at tt) and prints their figures.

```
make check
```

runs the unit tests, draws the layouts and then runs `signoff run` on every configuration in `signoff/`. It fails on SIGNOFF FAIL. `.ci/run` installs the Python packages, checks that the tools are present, runs `make check` and prints `signoff/pending`. The CI run of commit 348a043 took 1663 s on 8 cores, most of it in the `spec` check of `signoff/sukcco.toml` (1244 s) and its planted faults (348 s). Its first minutes shared the machine with one `mode-change` simulation.

| target | what it does |
|---|---|
| `make layout` | draws `build/layout/sukcco_ring.gds`, `sukcco_header.gds` and `sukcco_restore.gds` with `layout/sukcco_layout.py` |
| `make layout-png` | draws the layouts and renders the pictures in `doc/` |
| `make plots` | runs the `model` and `whole` benches at tt, slow and fast and draws the datasheet's plots in `doc/` with `doc/plots.py` |
| `make flow-bench` | runs the logic through the OpenROAD flow (`flow/run.sh`) and prints its slack and violations (`flow/report.py`) |
| `make logic-cases` | rewrites the edge streams in `tests/cases/` that the logic testbench replays, with `model/streams.py` |
| `make crossings` | runs `sense` once at the corner crossings, outside CI (results in the design notes) |
| `make mode-change` | runs the whole circuit with short en low times and enables next to a frame edge, outside CI (results in the design notes) |
| `make tables` | regenerates the gm/ID and inverter tables in `tables/` that the device sizes are read from |

## Files

| folder | contents |
|---|---|
| `ip/` | analog subcircuits, one cell a file |
| `rtl/` | synthesisable SystemVerilog of the logic |
| `layout/` | the gdstk script that draws the ring, header and restorer |
| `bench/` | ngspice benches and their scripts, the logic testbench and its `d_cosim` wrapper |
| `model/` | the model of the ring, counter and noise, its bench driver, the edge-stream generator, and the measurement code shared by the benches and tests |
| `flow/` | OpenROAD flow configuration, SDC, run script and report reader of the logic |
| `tables/` | generated sizing tables and their generator |
| `tests/` | unit tests, their cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the main configuration, one configuration for each drawn cell, the copy of the locked limits, the pending list, and in `signoff/runs/` the configurations of the runs outside CI |
| `doc/` | datasheet, design review table, design notes, plots and their script, layout pictures |
