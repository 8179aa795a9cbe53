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
| sukcco_ring | `ip/sukcco_ring.sp` | five equal inverters on the starved rail `vring` |
| sukcco_header | `ip/sukcco_header.sp` | cascoded PMOS current source from vdda to vring |
| sukcco_restore | `ip/sukcco_restore.sp` | level restorer from the vring swing to vdda logic levels, five instances |
| sukcco_bias | `ip/sukcco_bias.sp` | iref input diode with rppd degeneration, header and cascode gate bias, cap_cmim on vbp |
| sukcco_pdn | `ip/sukcco_pdn.sp` | power-down switches, rail pre-charge and defined start state |
| sukcco_decap | `ip/sukcco_decap.sp` | cap_cmim from vring to vss |
| sukcco_analog | `ip/sukcco_analog.sp` | the analog top with its pins and the estimated wire and pad loads |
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

All figures below come from the schematic with estimated wire and pad loads, in the run of `make check` that landed this version (`signoff run signoff/sukcco.toml` on a clean clone, 2026-12-22). No layout is drawn yet, so there is no extracted figure. The sign-off verdict of that run is SIGNOFF OPEN.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| f0 | rest frequency, capsule at 0.8 pF (MHz) | 8 to 30 | 14.597 | 11.297 | 20.402 |
| k | rest sensitivity from +9 fF and -9 fF steps (kHz/fF) | at least 6 | 11.89 | 10.03 | 15.63 |
| k_mismatch | worst of 20 mismatch samples (kHz/fF) | at least 6 | 11.82 | | |
| ccs_gain | cross-connected over grounded sensitivity | at least 1.5 | 5.04 | | |
| settle | enable to a period within 1% (us) | at most 10 | 0.698 | 0.769 | 0.712 |
| idd | supply current, reference counted (uA) | at most 150 | 41.2 | | |
| ipd | power-down current (uA) | at most 1 | | | 0.248 |
| function_typical, function | mean count error over 16 frames (counts a frame) | at most 0.5 | 0.091 | 0.027 | 0.006 |
| sense_settled | difference of the two +9 fF windows (%) | at most 0.1 | 0.0013 | 0.0001 | 0.0036 |
| logic_bench | failures of the logic testbench | 0 | 0 | | |
| logic_reset | unknown outputs after reset | 0 | 0 | | |

An empty cell is a corner at which the specification sets no limit for that row. The mismatch samples range from 11.82 to 12.25 kHz/fF.

The `sense` run at tt also gives a ring rail of 0.665 V, 0.172 V across the header source device and 0.363 V across its cascode, and 36.2 uA from vdda. The capsule pins swing from 0.063 to 0.617 V on ph1 and from -0.166 to 0.873 V on ph2. At slow the rail is 0.741 V, which leaves 0.150 V and 0.189 V across the two header devices at 1.08 V, and ph2 swings from -0.272 to 1.043 V.

The `grounded` run at tt gives 14.596 MHz and 11.94 kHz/fF for the cross-connected capsule at 36.2 uA, and 23.71 MHz and 2.37 kHz/fF for the grounded capsule at 37.2 uA, with the same ring and header.

The `whole` run at tt gives a settled ring period of 68.54 ns and 26 valid frames, whose last 16 average 26.44 counts against 26.53 expected. The pre-charge pulse lasts 546 ns.

The `powerdown` run at fast holds vring at 6 uV and the iref pin at 1.7 mV.

The logic testbench reports no failure and no unknown output.

Rows that are not met yet are listed with their reasons in `signoff/pending`, which CI prints. They are the model rows (`sqnr`, `model_agreement`), the OpenROAD flow rows of the logic (`setup_slack`, `hold_slack`, `route`), the stretch row `snr_a`, the three layouts, the model, the datasheet and the four planted faults. At fast the schematic f0 lies inside a keep-out band of the frequency plan, which is open with the `sqnr` row (see the design notes).

## Use

The project needs ngspice with its `d_cosim` model, Icarus Verilog, GNU make, Python 3 with numpy and pytest, the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` runs the benches at every corner, judges each row against the locked limits of the specification and prints a verdict in its last line. Only SIGNOFF PASS is signed off.

```
make
```

builds the logic and runs the whole circuit at typical (the `sense`, `grounded`, `whole` and `powerdown` benches at tt) and prints their figures.

```
make check
```

runs the unit tests and then `signoff run` on every configuration in `signoff/`. It fails on SIGNOFF FAIL. `.ci/run` installs the Python packages, checks that the tools are present, runs `make check` and prints `signoff/pending`. The CI run of this version took 679 s on 8 cores, of which the sign-off run took 677 s.

`make tables` regenerates the gm/ID and inverter tables in `tables/` that the device sizes are read from.

## Files

| folder | contents |
|---|---|
| `ip/` | analog subcircuits, one cell a file |
| `rtl/` | synthesisable SystemVerilog of the logic |
| `bench/` | ngspice benches, the logic testbench and its `d_cosim` wrapper, the post-processing of the `whole` bench |
| `model/` | measurement code shared by the benches and tests |
| `tables/` | generated sizing tables and their generator |
| `tests/` | unit tests and their cases |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | design review table and design notes |
