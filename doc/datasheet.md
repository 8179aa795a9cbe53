# sukcco datasheet

sukcco reads an unbiased MEMS microphone capsule on IHP SG13G2. The capsule is the load between two adjacent phases of a current-starved, five-stage, single-ended inverter ring (the cross-connected sensor), so its capacitance sets the ring frequency directly. No charge pump or high-ohmic bias network is needed, and the ring period settles to 1% about 1 us after the enable edge, so it can be powered down between voice frames. Each ring phase is restored to vdda levels and clocks two 5-bit Gray counters, one on each edge. A 2.75 MHz frame clock samples, differences and sums the ten counts into an 8-bit frame count, which is a first-order noise-shaping quantization of the ring phase with ten levels a ring cycle. With the pin both low only the five rising-edge counters count.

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
 clk_frame, rst_n, en, both -----------------------> [sukcco_frame] --> frame_count[7:0], frame_valid
             +----------------------------------------------- pre    |  frame_both
                                                   [sukcco_decimator] --> pcm[15:0], pcm_valid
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
| sukcco_frame | `rtl/sukcco_frame.sv` | Gray counters, synchronisers, differences, sum, frame_valid, frame_both, pre | OpenROAD flow |
| sukcco_decimator | `rtl/sukcco_decimator.sv` | CIC and two FIR stages to 15.988 kHz, DC blocker, pcm and pcm_valid | OpenROAD flow, with sukcco_frame |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdda | supply | 1.08 to 1.32 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | 0 V | common ground and substrate |
| iref | input | 5 uA into the pin | reference current, shunted to vss in power-down |
| en | input | vddd logic | high runs the front end, low powers it down |
| both | input | vddd logic | high counts both edges of every phase (ten levels a ring cycle), the default; low counts rising edges alone (five levels) |
| sns_bp | analog | about -0.3 V to vring + 0.3 V | capsule backplate, ring phase 1 |
| sns_mb | analog | about -0.3 V to vring + 0.3 V | capsule membrane and substrate, ring phase 2 |
| clk_frame | input | vddd logic | 2.75 MHz frame clock, running whenever en is high |
| rst_n | input | vddd logic | asynchronous reset of the logic, active low, released in step with clk_frame |
| frame_count[7:0] | output | vddd logic | edges of all five phases counted in one frame, both edges or rising edges alone |
| frame_valid | output | vddd logic | high while frame_count is valid |
| pcm[15:0] | output | vddd logic | signed samples at f_frame / 172 (15.988 kHz), full scale at 2 counts a frame of deviation |
| pcm_valid | output | vddd logic | high for one frame clock period with each new sample |

The capsule's backplate is bonded to sns_bp. Its membrane and substrate are both bonded to sns_mb, which shorts Cp2, so only Cp1 loads the ring.

## Operating sequence

| state | en | pre | what happens |
|---|---|---|---|
| power-down | 0 | 0 | header and mirror off, iref shunted to vss, vring pulled to vss, ph3 held low, restorers keep their last level, only leakage flows |
| pre-charge | 1 | 1 | vring is driven towards vdda minus a threshold and vbp towards its running value, the ring starts from the defined state |
| run | 1 | 0 | the ring runs at f0, the counters count, each frame clock edge samples them |

The logic raises pre with en and drops it on the second frame clock edge, so the pulse lasts 364 to 727 ns. A low en clears the synchroniser behind pre asynchronously, so every rising en gives a full pulse, however short the low time was. pre is low while rst_n is low. frame_valid rises on the 16th frame clock edge after en and rst_n are both high (5.8 us at 2.75 MHz), when the count covers a frame that began 12 frame periods (4.4 us) after the wake-up, and it falls at once with en or rst_n. both passes a two-flop synchroniser and takes effect on the hold and on the sum at one frame clock edge. A change of both clears frame_valid at the third frame clock edge after it and restarts the settling count. frame_count after frame clock edge n holds the edges of all five phases between edges n - 3 and n - 2.

| timing | min | typ | max | unit |
|---|---|---|---|---|
| frame clock | | 2.75 | | MHz |
| pre-charge pulse | 364 | | 727 | ns |
| enable to a ring period within 1% of its settled value (every corner, whole circuit) | | | 10 | us |
| enable to frame_valid | | 5.8 | | us |
| ring clocks for the logic's constraint | | | 40 | MHz |

## Electrical characteristics

Conditions are the corners of the specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives), with the capsule of 0.8 pF, 2 kOhm, Cp1 150 fF and Cp2 2 pF, iref of 5 uA, a 2.75 MHz frame clock and both edges counted. In every transistor figure the ring, header and restorers are extracted from their layouts and the bias, power-down and decap cells are on their schematics, which signoff labels "schematic". Model figures come from the `model` bench, which simulates the same netlists.

Every figure in the table below comes from the CI run of `.ci/run` on a clean clone of commit d2f0525 (2026-12-24), read from the run folders of `signoff run signoff/sukcco.toml`. f0 and k are taken from whole cycles of both edges of all five restored phases in windows of 0.3 us (design notes, Bench time).

| parameter | source | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|---|
| rest frequency f0 | extracted | 8 to 30 | 22.39 | 20.43 | 23.74 | MHz |
| rest frequency window | extracted | 18 to 25 (project) | 22.39 | 20.43 | 23.74 | MHz |
| rest sensitivity k, +9 and -9 fF | extracted | at least 6, target 14 (project) | 15.33 | 15.17 | 14.12 | kHz/fF |
| cross-connected over grounded sensitivity | extracted | at least 1.5 | 3.65 | | | |
| enable to a period within 1% | extracted, whole circuit | at most 10 | 1.005 | 0.826 | 0.983 | us |
| analog supply current, reference counted | extracted, whole circuit | at most 150 at tt | 86.8 | 81.0 | 97.3 | uA |
| power-down current, reference excluded | extracted | at most 1 at fast | 0.011 | | 0.277 | uA |
| mean count error over 16 frames, both edges | extracted, whole circuit with logic | at most 0.5 | 0.017 | 0.026 | 0.025 | counts a frame |
| spread of the five restored rising edges | extracted | at most 0.03 (project) | 0.0046 | 0.0099 | 0.0090 | cycles |
| spread of the ten restored edges | extracted | at most 0.02 (project) | 0.0059 | 0.0122 | 0.0108 | cycles |
| restored edges out of the ring's order, model counter on the sense run | extracted | 0 (project) | 0 | | | edges |
| ring rail 3 us after power-down | extracted | at most 10 (project) | 0.003 | 0.001 | 0.005 | mV |
| static current of one restorer | extracted restorer | at most 20 (project) | 0.16 | 0.012 | 8.9 | nA |
| rising to falling delay skew of one restorer | extracted restorer | at most 0.25 (project) | 0.176 | 0.172 | 0.151 | ns |
| missing or extra restorer edges at 15 and 32 MHz | extracted restorer | 0 (project) | 0 | 0 | 0 | edges |
| SQNR in 6.8 kHz, 9 fF peak at 1 kHz, own f0 | model | at least 50 | 67.2 | 67.3 | 63.6 | dB |
| SQNR at pcm through the decimator, own f0 | model | within 0.5 of the above (project) | 67.3 | 67.3 | 63.5 | dB |
| least SQNR over the f0 scan, 1 kHz steps | model | at least 50, target 53 (project) | 56.9 | 57.5 | 55.8 | dB |
| least SQNR over the f0 scan, rising edges alone | model | | 49.3 | 50.4 | 49.0 | dB |
| model k against its own +9 and -9 fF runs | model | at most 10 | 1.63 | 0.89 | 3.88 | % |
| A-weighted SNR, estimate from .noise | model | at least 50 (stretch) | 34.0 | 33.8 | 33.6 | dBA |

An empty cell is a corner at which the row is not run. Rows marked project are the project's own additions to the specification. The rising-edge figures are printed by the model and not judged. The logic and flow figures of this CI run are given in the README.

| figure of the `sense` run | tt | slow | fast |
|---|---|---|---|
| restored rising edges clk1 to clk5 (cycles after clk1) | 0, 0.603, 0.198, 0.799, 0.406 | 0, 0.602, 0.191, 0.784, 0.392 | 0, 0.593, 0.195, 0.806, 0.410 |
| restored falling edges clk1 to clk5 (cycles after clk1) | 0.509, 0.102, 0.704, 0.305, 0.908 | 0.501, 0.100, 0.698, 0.299, 0.895 | 0.514, 0.098, 0.701, 0.303, 0.913 |
| ring rail vring (V) | 0.642 | 0.678 | 0.599 |
| rail dip at the capsule edges (mV) | 13.8 | 13.6 | 14.1 |
| drop across the header source device and its cascode (V) | 0.205, 0.353 | 0.179, 0.223 | 0.232, 0.489 |
| ph2 swing (V) | -0.122 to 0.753 | -0.183 to 0.852 | -0.075 to 0.651 |

## Mismatch

The mismatch rows take 20 fixed-seed samples at tt, untrimmed. In the CI run of `.ci/run` on a clean clone of commit d2f0525 (2026-12-24) the samples gave f0 of 22.15 to 22.69 MHz, k of 15.09 to 15.49 kHz/fF, a five-edge spread of 0.0022 to 0.0109 cycle, a ten-edge spread of 0.0065 to 0.0137 cycle and a least SQNR over the f0 scan of 54.5 to 58.3 dB, each sample from its own `sense` run. `make mismatch` repeats the rest frequency and the spreads over 20 samples at slow and at fast outside CI (design notes, Mismatch at slow and fast). One slow sample misses the ten-edge limit by 0.0006 cycle there.

## Noise budget

The frame count carries the ring frequency, so every noise source is expressed as frequency noise and compared with the tone's deviation of k times 9 fF. Quantization comes from the counter model. The ring devices' noise comes from `.noise` of the ring with every phase held at half the rail, weighted by the stage delays and converted with S_f = f0^2 S_i / (2 I)^2. The header and mirror noise comes from `.noise` of their output current with the rail held, converted with the measured d ln f / d ln I. ngspice has no periodic noise analysis, so every part except quantization is an estimate.

Each part is given as the SNR that it alone would leave in 20 Hz to 6.8 kHz, unweighted, with the tone of 9 fF peak at 1 kHz (`model` bench in the CI run of `.ci/run` on a clean clone of commit d2f0525 (2026-12-24)).

| part | tt | slow | fast |
|---|---|---|---|
| quantization, both edges (dB) | 67.2 | 67.3 | 63.6 |
| ring devices, flicker (dB) | 50.9 | 59.2 | 41.3 |
| ring devices, thermal (dB) | 73.5 | 78.9 | 68.0 |
| header, flicker (dB) | 43.0 | 42.6 | 43.2 |
| header, thermal (dB) | 61.2 | 61.3 | 60.8 |
| bias mirror, flicker (dB) | 31.7 | 31.5 | 31.8 |
| bias mirror, thermal (dB) | 48.5 | 48.8 | 48.1 |
| all parts, unweighted (dB) | 31.3 | 31.1 | 31.0 |
| all parts, A-weighted (dBA) | 34.0 | 33.8 | 33.6 |

The model parameters behind these figures:

| figure | tt | slow | fast |
|---|---|---|---|
| C0 (pF) | 1.345 | 1.234 | 1.621 |
| alpha | 3.365 | 3.485 | 3.290 |
| capsule share at 0.8 pF | 0.667 | 0.693 | 0.619 |
| weak-stage share w | 0.618 | 0.606 | 0.631 |
| drive exponent m | 3.76 | 4.48 | 3.14 |
| d ln f / d ln I | 0.695 | 0.751 | 0.617 |
| ring current (uA) | 58.1 | 55.8 | 60.7 |
| k from the 1/f fit (kHz/fF) | 15.27 | 15.14 | 14.14 |
| k from charge balance with (1 - w/m) (kHz/fF) | 15.59 | 15.30 | 14.68 |
| k of the model run, +9 and -9 fF (kHz/fF) | 15.34 | 15.17 | 14.13 |
| f0 of the least SQNR in the scan (MHz) | 24.61 | 21.86 | 26.00 |

## Decimator

`sukcco_decimator` turns the frame count into 16-bit samples at f_frame / 172 (15.988 kHz) on clk_frame and vddd. A third-order CIC by 43 with wrapping 25-bit registers takes the zero-extended frame count to 63.95 kHz. An 11-tap half-band FIR halves the rate to 31.98 kHz, and a 34-tap symmetric FIR halves it again to the output rate and flattens the CIC's droop. Both FIRs share one 25 by 16 bit multiplier with a pre-adder for the symmetric pair and a 40-bit accumulator, which is busy 25 frame periods of every 172. A first-order DC blocker with its corner at 19.8 Hz follows, and the result is rounded and saturated once. The blocker's state carries 8 bits below the pcm LSB, so no offset sticks, and it starts from the first valid sample, so the mean is near zero at once.

Full scale of pcm is a deviation of 2 counts a frame with both edges counted, so one count a frame gives 16384 LSB. The 9 fF tone at 15 kHz/fF is about 0.49 count a frame, near -12 dBFS. In the rising-edge mode the sum is doubled, so a tone gives the same pcm level in either mode. frame_both tells the decimator in which mode each frame_count was summed.

Only the 84 flops of the CIC integrators, the sample phase and pcm_valid are clocked on every frame clock edge. The combs and half-band history, the accumulator, the compensator history and the output registers run on four latch-based clock gates, which clock them 4, 25, 2 and 1 times a sample.

| timing | value | unit |
|---|---|---|
| output rate, f_frame / 172 | 15.988 | kHz |
| pcm_valid high with each sample | 1 | frame clock period |
| first pcm_valid after frame_valid rises | 3420 frame periods, 1.244 | ms |
| group delay at 1 kHz, filters alone | 0.630 | ms |
| group delay at 100 Hz, with the DC blocker | 0.932 | ms |

A low frame_valid (power-down, reset or a change of both) clears the integrators and the sample phase and holds pcm_valid low until the filters hold valid frames alone. A low en clears pcm_valid asynchronously, because the frame clock may stop in power-down. pcm keeps the last sample through a restart and is 0 after reset.

The filter figures below come from the bit-exact reference `model/decimator.py` as `make decimator-coefficients` prints them (model), and the bit-exact comparison is the `decimator` bench.

| parameter | limit (project) | value | unit |
|---|---|---|---|
| passband ripple, 100 Hz to 6.8 kHz, DC blocker included | at most 0.5 | 0.39 | dB |
| attenuation of everything that folds into 0 to 6.8 kHz (worst at 57.15 kHz) | at least 50 | 55.7 | dB |
| group delay, 100 Hz to 6.8 kHz | at most 1 | 0.932 | ms |
| pcm and pcm_valid bits that differ from the reference, 9 short streams | 0 | 0 | bits |

The model bench runs the reference on the frame record of its own counter model at each corner's f0, k and edges (the CI run of `.ci/run` on a clean clone of commit d2f0525 (2026-12-24)).

| figure | limit (project) | tt | slow | fast | unit |
|---|---|---|---|---|---|
| SQNR at pcm less the ideal-filter SQNR, own f0, magnitude | at most 0.5 | 0.079 | 0.044 | 0.048 | dB |
| the same, largest over 11 placements of f0 in 250 kHz steps | | 0.22 | 0.24 | 0.36 | dB |

The logic, `sukcco_frame` and `sukcco_decimator` under the top `sukcco_logic`, goes through the kit's OpenROAD flow with its slow and fast corners and a 5% derate. Power is taken at the typical library from a testbench that runs on the routed netlist with the ring edges of a model stream near 22.75 MHz and reaches the first pcm samples, over a window of 0.5 ms (the CI run of `.ci/run` on a clean clone of commit d2f0525 (2026-12-24)).

| figure | limit | value | unit |
|---|---|---|---|
| worst setup slack, slow and fast | at least 0 | 23.06 | ns |
| worst hold slack, slow and fast | at least 0 | 0.094 | ns |
| detailed-routing violations | 0 | 0 | |
| cell area, fill excluded | | 168431 | um2 |
| power of sukcco_decimator | at most 40 (project) | 51.65 | uW |
| power of sukcco_frame | | 180.1 | uW |
| power of the whole logic | | 243.0 | uW |

The decimator misses its power target, and the row is on the pending list (design notes, Decimator power).

## Plots

`make plots` runs the `model` and `whole` benches at the three corners and draws the plots with `doc/plots.py`. The curves in `doc/` were drawn by `make plots` on commit 3c62dac, whose ring, benches and model are those of the figures above, and the layout pictures are of the same commit.

| plot | file |
|---|---|
| f0 against Cm, with the 1/f fit | `doc/plot_f0_capsule.png` |
| k over the corners, transistors and model | `doc/plot_k_corners.png` |
| frame spectrum at tt with its SQNR | `doc/plot_spectrum.png` |
| SQNR against f0 over the scan | `doc/plot_sqnr_scan.png` |
| settling of the ring period after enable | `doc/plot_settling.png` |
| restored edges, rising and falling, against an even set | `doc/plot_edges.png` |
| decimator response, frame count to pcm, and its passband | `doc/plot_decimator_response.png` |
| pcm spectrum at tt with its SQNR | `doc/plot_pcm_spectrum.png` |
| layouts of the ring, header and restorer | `doc/layout_ring.png`, `doc/layout_header.png`, `doc/layout_restore.png` |

## Layout

| cell | size (um) |
|---|---|
| sukcco_ring | 34.57 x 19.50 |
| sukcco_header | 44.28 x 9.84 |
| sukcco_restore | 22.16 x 14.80 |

The five ring stages lie in one row with a dummy at each end. The header's source and cascode devices are interdigitated with dummies, and the five restorers are identical copies. Each drawn cell has its own sign-off configuration, which checks DRC and LVS and simulates one row on the extracted cell.

## Known limitations

- The A-weighted SNR, an estimate, misses the stretch row by about 16 dB. Flicker noise of the bias mirror, which the header repeats 11.2 times, dominates (design notes, Noise budget).
- In power-down the restorers keep the level that each phase had when vring fell, not a defined low. The logic ignores the phases while en is low.
- frame_valid stays high as long as the count is valid, rather than for one frame clock per new count.
- The logic times the release of rst_n against clk_frame, so the system must release it in step with the frame clock.
- At the corner crossings, fast and cold runs at 25.05 MHz, just above the f0 window, and fast at 1.08 V gives k of 13.96 kHz/fF, just below the target of 14 (design notes, Corner crossings). The mode-change runs were made on the ring of commit f545340 and are not yet repeated.
- The restorer's delay grows with the transition time of its input, so the ring's own crossings are sized unevenly to give even restored edges.
- The decimator draws 51.65 uW against its target of 40 uW. Its CIC integrators run at the frame rate with 25-bit registers.
- The speech flag `voice` and its detector are not built.
- Items not yet done are listed in `signoff/pending`, which CI prints.
