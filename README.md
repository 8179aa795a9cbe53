# sukcco

sukcco is a readout for an unbiased MEMS microphone capsule on IHP SG13G2, made for a wearable voice-detection chip. The capsule is wired directly between two adjacent phases of a current-starved, five-stage inverter ring (the cross-connected sensor), so its capacitance sets the ring frequency and no charge pump or high-ohmic bias is needed. The front end can therefore be powered down between listening windows. Each restored ring phase clocks a 5-bit Gray counter on its rising edge and a second one on its falling edge, and a 2.75 MHz frame clock samples, differences and sums the ten counts into an 8-bit frame count, a first-order noise-shaping quantization of the ring phase with ten levels a ring cycle. With the pin `both` low the falling-edge counters are held and the count has five levels a cycle. A decimator turns the frame count into 16-bit samples at 15.988 kHz for the voice chip.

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
 clk_frame, rst_n, en, both -----------------------> [sukcco_frame] --> frame_count[7:0], frame_valid
             +----------------------------------------------- pre    |  frame_both
                                                   [sukcco_decimator] --> pcm[15:0], pcm_valid
```

| cell | source | contents |
|---|---|---|
| sukcco_ring | `ip/sukcco_ring.sp` | five inverters on the starved rail `vring`, each of the ten transitions a cycle a tenth of the period, drawn |
| sukcco_header | `ip/sukcco_header.sp` | cascoded PMOS current source from vdda to vring, drawn |
| sukcco_restore | `ip/sukcco_restore.sp` | level restorer from the vring swing to vdda logic levels, five instances, drawn |
| sukcco_bias | `ip/sukcco_bias.sp` | iref input diode with rppd degeneration, header and cascode gate bias, cap_cmim on vbp |
| sukcco_pdn | `ip/sukcco_pdn.sp` | power-down switches, rail pre-charge and defined start state |
| sukcco_decap | `ip/sukcco_decap.sp` | cap_cmim from vring to vss |
| sukcco_analog | `ip/sukcco_analog.sp` | the analog top with its pins and the estimated pad loads |
| sukcco_frame | `rtl/sukcco_frame.sv` | counters, synchronisers, differences, sum, mode, `frame_valid` and `pre` |
| sukcco_gray_counter | `rtl/sukcco_gray_counter.sv` | 5-bit Gray counter on one edge of one phase, with a hold |
| sukcco_decimator | `rtl/sukcco_decimator.sv` | CIC by 43, half-band and compensating FIRs on one multiplier, DC blocker, pcm and pcm_valid |
| sukcco_clock_gate | `rtl/sukcco_clock_gate.sv` | latch-based clock gate of the decimator's slow registers |
| sukcco_logic | `rtl/sukcco_logic.sv` | top of the logic, `sukcco_frame` and `sukcco_decimator`, which the flow takes |

## Pins

| pin | direction | function |
|---|---|---|
| vdda | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | logic supply, 1.08 to 1.32 V |
| vss | ground | common ground and substrate |
| iref | input | 5 uA reference current into the pin, shunted to vss in power-down |
| en | input | high runs the front end, low powers it down |
| both | input | high counts both edges of every phase (ten levels a ring cycle), the default; low counts rising edges alone (five levels) |
| sns_bp | analog | capsule backplate, ring phase 1 |
| sns_mb | analog | capsule membrane and substrate, ring phase 2 |
| clk_frame | input | 2.75 MHz frame clock |
| rst_n | input | asynchronous reset of the logic, active low |
| frame_count[7:0] | output | edges of all five phases counted in the last frame, both edges or rising edges alone |
| frame_valid | output | high while frame_count is new, from the first count of a frame that began at least 12 frame periods (4.4 us) after en and rst_n both went high and after both last changed, cleared at once by a low en or rst_n and at the third frame clock edge after a change of both |
| pcm[15:0] | output | signed samples at f_frame / 172 (15.988 kHz), full scale at a deviation of 2 counts a frame |
| pcm_valid | output | high for one frame clock period with each new sample, from the first sample whose filters hold valid frames alone, cleared at once by a low en |

## Results

The datasheet, `doc/datasheet.md`, holds the electrical characteristics at tt, slow and fast, the mismatch spread, the noise budget, the decimator and the plots, each naming the run that made it. In the CI run of `.ci/run` on a clean clone of commit d2f0525 (2026-12-24) every spec item of `signoff/sukcco.toml` passed except `decimator_power`, which is on the pending list. With the ring, header and restorers extracted and both edges counted, f0 is 22.39, 20.43 and 23.74 MHz and k is 15.33, 15.17 and 14.12 kHz/fF at tt, slow and fast, and the ten restored edges lie at most 0.0059, 0.0122 and 0.0108 cycle from an even set (0.0137 in the worst of 20 mismatch samples at tt). The ring period settles to 1% about 1 us after enable, and the whole circuit draws 86.8 uA at tt. The model gives a least SQNR over the f0 scan of 56.9, 57.5 and 55.8 dB with both edges counted and 49.3, 50.4 and 49.0 dB with rising edges alone, and the `sense` post script gives 54.5 dB in the worst mismatch sample. Through the bit-exact decimator the SQNR at pcm lies within 0.08 dB of the ideal filter's at each corner's f0. The A-weighted SNR, an estimate and a stretch row, is 34 dBA. The logic routes with no violation and 23.06 ns of setup and 0.094 ns of hold slack, and the decimator draws 51.65 uW against its target of 40 uW.

## Use

The project needs ngspice with its `d_cosim` model, Icarus Verilog, GNU make, Python 3 with numpy, scipy, matplotlib, pytest and gdstk, the IHP SG13G2 PDK under `PDK_ROOT`, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `FLOW_HOME` (with OpenROAD and Yosys), and `signoff`, the sign-off command of this machine. `signoff` runs the benches at every corner, extracts the drawn cells, checks their DRC and LVS, judges each row against the locked limits of the specification and prints a verdict in its last line. Only SIGNOFF PASS is signed off.

```
make
```

builds the logic, draws the layouts and runs the whole circuit at typical (the `sense`, `grounded`, `whole` and `powerdown` benches at tt) and prints their figures.

```
make check
```

runs the unit tests, draws the layouts and then runs `signoff run` on every configuration in `signoff/`. It fails on SIGNOFF FAIL. `.ci/run` installs the Python packages, checks that the tools are present, runs `make check` and prints `signoff/pending`. CI must land within two hours on a machine with two cores, so `.ci/run` is held to 150 minutes of processor time and 30 minutes on 8 cores (design notes, Bench time). The CI run of commit 15d611b took 68 minutes and 280 minutes of processor time on 8 cores. The CI run on a clean clone of commit d2f0525 with an empty HOME took 1716 s on 8 cores (`time` gave 28 min 37 s of wall time and 132 min 24 s of user plus 1 min 43 s of system time, spec 1298 s and faults 235 s of `signoff/sukcco.toml`). It gave SIGNOFF OPEN for `signoff/sukcco.toml` (35 of 36 spec items and 5 of 5 faults passed, `decimator_power` open on the pending list) and SIGNOFF PASS for the three drawn cells.

| target | what it does |
|---|---|
| `make layout` | draws `build/layout/sukcco_ring.gds`, `sukcco_header.gds` and `sukcco_restore.gds` with `layout/sukcco_layout.py` |
| `make layout-png` | draws the layouts and renders the pictures in `doc/` |
| `make plots` | runs the `model` and `whole` benches at tt, slow and fast and draws the datasheet's plots in `doc/` with `doc/plots.py` |
| `make flow-bench` | runs `sukcco_frame` and `sukcco_decimator` under the top `sukcco_logic` through the OpenROAD flow (`flow/run.sh`), runs the testbench `bench/sukcco_logic_tb.sv` on the routed netlist for its activity, and prints the slack, violations, area and power of each module (`flow/report.py`) |
| `make logic-cases` | rewrites the edge streams in `tests/cases/` that the logic testbench replays, with `model/streams.py` |
| `make crossings` | runs `sense` once at the corner crossings, outside CI (results in the design notes) |
| `make mode-change` | runs the whole circuit with short en low times and enables next to a frame edge, outside CI (results in the design notes) |
| `make mismatch` | runs the short `rest` bench over 20 mismatch samples at slow and at fast, outside CI (results in the design notes) |
| `make decimator-bench` | runs the decimator's self-checking testbench on the frame streams in `tests/cases/` |
| `make decimator-coefficients` | rewrites the decimator's coefficient file `rtl/sukcco_decimator_coefficients.svh` with `model/decimator_design.py` and prints the filter figures |
| `make decimator-cases` | rewrites the frame streams in `tests/cases/` that the decimator testbench replays, with `model/frame_streams.py` |
| `make tables` | regenerates the gm/ID and inverter tables in `tables/` that the device sizes are read from |

## Files

| folder | contents |
|---|---|
| `ip/` | analog subcircuits, one cell a file |
| `rtl/` | synthesisable SystemVerilog of the logic, its top `sukcco_logic` and the decimator's generated coefficient file |
| `layout/` | the gdstk script that draws the ring, header and restorer |
| `bench/` | ngspice benches and their scripts, the logic testbench and its `d_cosim` wrapper |
| `model/` | the model of the ring, counter and noise, its bench driver, the edge-stream generator, and the measurement code shared by the benches and tests |
| `flow/` | OpenROAD flow configuration, SDC, run script and report reader of the logic |
| `tables/` | generated sizing tables and their generator |
| `tests/` | unit tests, their cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the main configuration, one configuration for each drawn cell, the copy of the locked limits, the pending list, and in `signoff/runs/` the configurations of the runs outside CI |
| `doc/` | datasheet, design review table, design notes, plots and their script, layout pictures |
