# sukcco datasheet

sukcco reads an unbiased MEMS microphone capsule on IHP SG13G2. The capsule is the load between two adjacent phases of a current-starved, five-stage, single-ended inverter ring (the cross-connected sensor), so its capacitance sets the ring frequency directly. No charge pump or high-ohmic bias network is needed, and the front end settles within 1 us of the enable edge, so it can be powered down between voice frames. Each ring phase is restored to vdda levels and clocks a 5-bit Gray counter. A 2.75 MHz frame clock samples, differences and sums the five counts into an 8-bit frame count, which is a first-order noise-shaping quantization of the ring phase.

The technique follows "An Unbiased MEMS Capacitance-Controlled Oscillator as a Microphone for HMI Applications" (Austrochip 2022), sections II and III.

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

The header is a cascoded PMOS current source fed from iref through the bias mirror, and the decap holds the rail, so the header current is the ring's mean current. By charge balance the ring runs at f = I / (V (C0 + alpha Cm)), where V is the rail, C0 the grounded load of the five phases and alpha the capsule's charge weight per cycle. The rest sensitivity is k = f alpha / (C0 + alpha Cm) (1 - w/m), where w is the share of the half period in the three stages that do not drive the capsule and m = d ln I / d ln V of the ring. The stages are sized so that the five restored rising edges are evenly spaced in time, because they are the quantizer's levels.

| cell | source | contents | view |
|---|---|---|---|
| sukcco_ring | `ip/sukcco_ring.sp` | five inverters on vring, strong capsule stages 1 and 2, weak stages 3 to 5 with long NMOS | drawn |
| sukcco_header | `ip/sukcco_header.sp` | cascoded PMOS current source from vdda to vring | drawn |
| sukcco_restore | `ip/sukcco_restore.sp` | level restorer from the vring swing to vdda, one per phase | drawn |
| sukcco_bias | `ip/sukcco_bias.sp` | iref diode with rppd degeneration, header and cascode gate bias, cap_cmim on vbp | schematic |
| sukcco_pdn | `ip/sukcco_pdn.sp` | power-down switches, rail pre-charge, defined start state | schematic |
| sukcco_decap | `ip/sukcco_decap.sp` | 36 pF of cap_cmim from vring to vss | schematic |
| sukcco_analog | `ip/sukcco_analog.sp` | analog top, pins, 100 fF pad estimates on sns_bp and sns_mb | top |
| sukcco_frame | `rtl/sukcco_frame.sv` | Gray counters, synchronisers, differences, sum, frame_valid, pre | OpenROAD flow |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdda | supply | 1.08 to 1.32 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | 0 V | common ground and substrate |
| iref | input | 5 uA into the pin | reference current, shunted to vss in power-down |
| en | input | vddd logic | high runs the front end, low powers it down |
| sns_bp | analog | about -0.3 V to vring + 0.3 V | capsule backplate, ring phase 1 |
| sns_mb | analog | about -0.3 V to vring + 0.3 V | capsule membrane and substrate, ring phase 2 |
| clk_frame | input | vddd logic | 2.75 MHz frame clock, running whenever en is high |
| rst_n | input | vddd logic | asynchronous reset of the logic, active low, released in step with clk_frame |
| frame_count[7:0] | output | vddd logic | rising edges of all five phases in one frame |
| frame_valid | output | vddd logic | high while frame_count is valid |

The capsule's backplate is bonded to sns_bp. Its membrane and substrate are both bonded to sns_mb, which shorts Cp2, so only Cp1 loads the ring.

## Operating sequence

| state | en | pre | what happens |
|---|---|---|---|
| power-down | 0 | 0 | header and mirror off, iref shunted to vss, vring pulled to vss, ph3 held low, restorers keep their last level, only leakage flows |
| pre-charge | 1 | 1 | vring is driven towards vdda minus a threshold and vbp towards its running value, the ring starts from the defined state |
| run | 1 | 0 | the ring runs at f0, the counters count, each frame clock edge samples them |

The logic raises pre with en and drops it on the second frame clock edge, so the pulse lasts 364 to 727 ns. A low en clears the synchroniser behind pre asynchronously, so every rising en gives a full pulse, however short the low time was. pre is low while rst_n is low. frame_valid rises on the 32nd frame clock edge after en and rst_n are both high (11.6 us at 2.75 MHz), when the count covers a frame that began 28 frame periods (10.2 us) after the wake-up, and it falls at once with en or rst_n. frame_count after frame clock edge n holds the rising edges of all five phases between edges n - 3 and n - 2.

| timing | min | typ | max | unit |
|---|---|---|---|---|
| frame clock | | 2.75 | | MHz |
| pre-charge pulse | 364 | | 727 | ns |
| enable to a ring period within 1% of its settled value (every corner, whole circuit) | | | 10 | us |
| enable to frame_valid | | 11.6 | | us |
| ring clocks for the logic's constraint | | | 40 | MHz |

## Electrical characteristics

Conditions are the corners of the specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives), with the capsule of 0.8 pF, 2 kOhm, Cp1 150 fF and Cp2 2 pF, iref of 5 uA and a 2.75 MHz frame clock. In every transistor figure the ring, header and restorers are extracted from their layouts and the bias, power-down and decap cells are on their schematics, which signoff labels "schematic". Model figures come from the `model` bench, which simulates the same netlists.

Every figure in the table below comes from the CI run of `.ci/run` on a clean clone of commit 42adeaf (2026-12-23, 3604 s, SIGNOFF PASS for `signoff/sukcco.toml` and the three drawn cells, four of four planted faults caught), except the supply current at slow and fast, which the specification does not set and which comes from a single `signoff sim signoff/sukcco.toml whole --corner tt,slow,fast --samples 0` run of the same circuit. The `sense` figures of the second table come from a single `sense` run of the same circuit and agree with the CI run in every digit shown. The logic and flow figures are those of the same CI run.

| parameter | source | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| rest frequency f0 | extracted | 8 to 30 | 26.42 | 23.71 | 29.15 | MHz |
| rest sensitivity k, +9 and -9 fF | extracted | at least 6 | 19.97 | 19.46 | 19.51 | kHz/fF |
| cross-connected over grounded sensitivity | extracted | at least 1.5 | 3.63 | | | |
| enable to a period within 1% | extracted, whole circuit | at most 10 | 0.891 | 0.914 | 0.962 | us |
| analog supply current, reference counted | extracted, whole circuit | at most 150 at tt | 81.3 | 77.5 | 86.2 | uA |
| power-down current, reference excluded | extracted | at most 1 at fast | 0.010 | | 0.264 | uA |
| mean count error over 16 frames | extracted, whole circuit with logic | at most 0.5 | 0.011 | 0.0093 | 0.023 | counts a frame |
| edge spread of the restored rising edges | extracted | at most 0.03 (project) | 0.0026 | 0.0194 | 0.0172 | cycles |
| ring rail 3 us after power-down | extracted | at most 10 (project) | 0.003 | | 0.006 | mV |
| static current of one restorer | extracted restorer | at most 20 (project) | 0.12 | 0.009 | 7.9 | nA |
| missing or extra restorer edges at 15 and 32 MHz | extracted restorer | 0 (project) | 0 | 0 | 0 | edges |
| SQNR in 6.8 kHz, 9 fF peak at 1 kHz, own f0 | model | at least 50 | 64.4 | 63.4 | 63.2 | dB |
| least SQNR over the f0 scan, 1 kHz steps | model | at least 50 (project) | 53.7 | 52.8 | 50.9 | dB |
| model k against its own +9 and -9 fF runs | model | at most 10 | 0.67 | 0.04 | 0.23 | % |
| A-weighted SNR, estimate from .noise | model | at least 50 (stretch) | 34.1 | 34.1 | 33.7 | dBA |
| setup slack of the routed logic, slow and fast, 5% derate | OpenROAD flow | at least 0 | 23.78 | | | ns |
| hold slack of the routed logic, slow and fast, 5% derate | OpenROAD flow | at least 0 | 0.107 | | | ns |
| detailed routing violations | OpenROAD flow | 0 | 0 | | | |
| logic testbench failures, unknown outputs after reset | Icarus | 0 | 0, 0 | | | |

An empty cell is a corner at which the row is not run. Rows marked project are the project's own additions to the specification. The slack rows name the worse of the flow's slow and fast corners.

| figure of the `sense` run | tt | slow | fast |
|---|---|---|---|
| restored rising edges clk1 to clk5 (cycles after clk1) | 0, 0.604, 0.204, 0.803, 0.403 | 0, 0.637, 0.229, 0.814, 0.417 | 0, 0.566, 0.180, 0.787, 0.382 |
| ring rail vring (V) | 0.668 | 0.706 | 0.627 |
| rail dip at the capsule edges (mV) | 10.2 | 9.6 | 11.6 |
| drop across the header source device and its cascode (V) | 0.200, 0.332 | 0.175, 0.200 | 0.227, 0.467 |
| ph2 swing (V) | -0.184 to 0.822 | -0.261 to 0.938 | -0.098 to 0.701 |

## Mismatch

The mismatch run takes 20 fixed-seed samples at tt, untrimmed. For the circuit of commit 348a043 (k of 14.7 kHz/fF) k ranged from 14.64 to 14.93 kHz/fF, the edge spread from 0.0077 to 0.0141 cycle and the least SQNR over the f0 scan from 46.9 to 50.4 dB (`signoff run signoff/sukcco.toml` on a clean clone of commit 2a745ae, 2026-12-23). In the CI run of commit 42adeaf the 20 samples gave k of 19.74 to 20.24 kHz/fF, an edge spread of 0.0011 to 0.0049 cycle and a least SQNR over the f0 scan of 51.3 to 54.0 dB (model).

## Noise budget

The frame count carries the ring frequency, so every noise source is expressed as frequency noise and compared with the tone's deviation of k times 9 fF. Quantization comes from the counter model. The ring devices' noise comes from `.noise` of the ring with every phase held at half the rail, weighted by the stage delays and converted with S_f = f0^2 S_i / (2 I)^2. The header and mirror noise comes from `.noise` of their output current with the rail held, converted with the measured d ln f / d ln I. ngspice has no periodic noise analysis, so every part except quantization is an estimate.

Each part is given as the SNR that it alone would leave in 20 Hz to 6.8 kHz, unweighted, with the tone of 9 fF peak at 1 kHz (`model` bench in the CI run of commit 42adeaf).

| part | tt | slow | fast |
|---|---|---|---|
| quantization (dB) | 64.4 | 63.4 | 63.2 |
| ring devices, flicker (dB) | 48.0 | 60.1 | 39.6 |
| ring devices, thermal (dB) | 75.8 | 83.3 | 70.5 |
| header, flicker (dB) | 43.4 | 43.2 | 43.7 |
| header, thermal (dB) | 61.8 | 62.1 | 61.5 |
| bias mirror, flicker (dB) | 31.9 | 31.8 | 32.0 |
| bias mirror, thermal (dB) | 48.8 | 49.2 | 48.4 |
| all parts, unweighted (dB) | 31.4 | 31.4 | 31.0 |
| all parts, A-weighted (dBA) | 34.1 | 34.1 | 33.7 |

The model parameters behind these figures:

| figure | tt | slow | fast |
|---|---|---|---|
| C0 (pF) | 0.982 | 0.913 | 1.131 |
| alpha | 3.150 | 3.288 | 2.996 |
| capsule share at 0.8 pF | 0.720 | 0.742 | 0.679 |
| weak-stage share w | 0.547 | 0.517 | 0.587 |
| drive exponent m | 3.80 | 4.55 | 3.15 |
| d ln f / d ln I | 0.748 | 0.796 | 0.672 |
| ring current (uA) | 62.1 | 59.5 | 64.7 |
| k from the 1/f fit (kHz/fF) | 20.01 | 19.40 | 19.46 |
| k from charge balance with (1 - w/m) (kHz/fF) | 20.34 | 19.51 | 20.14 |
| k of the model run, +9 and -9 fF (kHz/fF) | 19.87 | 19.39 | 19.51 |
| f0 of the least SQNR in the scan (MHz) | 28.421 | 24.577 | 30.075 |

## Plots

`make plots` runs the `model` and `whole` benches at the three corners and draws the plots with `doc/plots.py`. The plots in `doc/` were drawn by `doc/plots.py` from single `model` and `whole` runs of commit 42adeaf, whose figures agree with the CI run.

| plot | file |
|---|---|
| f0 against Cm, with the 1/f fit | `doc/plot_f0_capsule.png` |
| k over the corners, transistors and model | `doc/plot_k_corners.png` |
| frame spectrum at tt with its SQNR | `doc/plot_spectrum.png` |
| SQNR against f0 over the scan | `doc/plot_sqnr_scan.png` |
| settling of the ring period after enable | `doc/plot_settling.png` |
| restored rising edges against an even set | `doc/plot_edges.png` |
| layouts of the ring, header and restorer | `doc/layout_ring.png`, `doc/layout_header.png`, `doc/layout_restore.png` |

## Layout

| cell | size (um) |
|---|---|
| sukcco_ring | 18.72 x 16.20 |
| sukcco_header | 44.28 x 9.84 |
| sukcco_restore | 8.43 x 9.38 |

The five ring stages lie in one row with a dummy at each end. The header's source and cascode devices are interdigitated with dummies, and the five restorers are identical copies. Each drawn cell has its own sign-off configuration, which checks DRC and LVS and simulates one row on the extracted cell.

## Known limitations

- The A-weighted SNR, an estimate, misses the stretch row by about 16 dB. Flicker noise of the bias mirror, which the header repeats 12 times, dominates (design notes, Noise budget).
- In power-down the restorers keep the level that each phase had when vring fell, not a defined low. The logic ignores the phases while en is low.
- frame_valid stays high as long as the count is valid, rather than for one frame clock per new count.
- The logic times the release of rst_n against clk_frame, so the system must release it in step with the frame clock.
- The corner crossings and mode-change runs were made on the ring of commit f545340 and are not yet repeated for the resized ring.
- Items not yet done are listed in `signoff/pending`, which CI prints.
