# Design notes

Each entry is a failure met while designing sukcco, with its cause and the fix taken. Figures of the final circuit come from the sign-off run named in the README. Figures of sizes that were tried and dropped come from single `signoff sim signoff/sukcco.toml sense --corner C --samples 0` runs on copies of the tree with those sizes, with the ring on its schematic and the estimated wire loads of the first circuit, whose netlists were not kept. Each such figure says so.

## Edge clusters of five equal stages

The first circuit had five equal inverters. The stage that drives ph2 slewed the membrane over most of a half period, so the restored rising edges fell at 0, 0.465, 0.484, 0.878 and 0.944 of a cycle (tt, schematic), two clusters. The counter quantizes the ring phase at these edges, so no placement of f0 against the frame clock can make up for them (Edge spacing in the architecture). The keep-out frequency plan of the first circuit, which placed f0 between bands around the multiples of 550 kHz with a header ratio of 4.5, was retired with it.

The fix sizes the stages for even edges. The distance between two successive restored rising edges is the delay of one stage's falling output plus the delay of the next stage's rising output. With the falling delay of stage i written as fi and the rising delay as ri, the five gaps are f2 + r3 (clk1 to clk3), f4 + r5 (clk3 to clk5), f1 + r2 (clk5 to clk2), f3 + r4 (clk2 to clk4) and f5 + r1 (clk4 to clk1). Each gap must be 0.2 of a cycle, so each pair is balanced, not each stage. Every delay appears in exactly one pair, and each is set by one device: fi by the NMOS and ri by the PMOS of stage i.

Four sizings were tried before the final one. The final sizes strengthen both devices of stage 2 and weaken the NMOS of stages 3 and 4 and both devices of stage 5 against the fourth, which gave 0.013, 0.019 and 0.012 in single runs on the schematic without wire estimates. The sign-off figures are in the README.

| attempt | sizes (w/l in um, pmos then nmos) | edge spread tt, slow, fast (cycles) | cause of the miss |
|---|---|---|---|
| capsule stages at minimum length | stage 1 10/0.13 and 5/0.13, stage 2 30/0.13 and 15/0.13, stages 3 and 4 1.9/1.5 and 0.4/1.5, stage 5 2.4/1.5 and 0.4/1.5, header ratio 6 | 0.040, 0.054, 0.023 | the two capsule stages took 0.46 of the cycle at slow, 0.40 at tt and 0.33 at fast |
| every device at 0.5 um or more, first guess | stages 1 and 2 18/0.5 and 3/0.5, stages 3 and 4 3/2 and 0.5/2, stage 5 6/2 and 1/2, header ratio 6 | 0.046, 0.055, 0.034 | pairs not balanced yet (f5 + r1 at 0.13, f2 + r3 at 0.24), and f0 only 11.3 to 13.4 MHz |
| as above, pairs balanced | stage 2 30/0.5 and 7.8/0.5, stages 3 and 4 3.9/1.5 and 0.5/1.5, stage 5 6/1.5 and 0.6/1.5, header ratio 9, 54 pF decap | 0.013, 0.019, 0.017 | met, then the decap, header ratio and cascode bias were set |
| the same after the layouts, without the wire estimates | as above, header ratio 9.5, 36 pF, extracted ring, header and restorers | 0.019, 0.031, 0.009 | the 15 fF wire estimates had slowed the weak stages, so f4 + r5 fell to 0.15 of a cycle at slow and f1 + r2 rose to 0.25 |

The cause of the first miss is the drive of short devices over the corners. At vgs of 0.6 V the kit's NMOS carries 10.6, 25.4 and 49.3 uA/um at ss, tt and ff (with the corners' temperatures) at 0.13 um length, but 18.8, 22.4 and 23.7 uA/um at 1 um (`tables/gmid_nmos.csv`). The PMOS moves 6.7 times at 0.13 um and 2.4 times at 0.5 um and longer. With the capsule stages short and the weak stages long, the capsule pair slowed against the weak stages at slow and sped up at fast. Every ring device is now 0.5 um long or more, which also flattens f0 over the corners (17.4 to 20.3 MHz at a fixed header ratio with the schematic ring and wire estimates, against 11.3 to 20.4 MHz before).

## Charge weight, weak-stage share and drive exponent

The charge balance was measured with the final ring at tt, slow and fast on the schematic, with the estimated wire loads, from `sense` runs at Cm of 0.6, 0.8 and 1.0 pF. The ring current was read through a zero-volt source in series with the header output, and the total charge per volt is C0 + alpha Cm = I / (f vring).

| corner | ring current (uA) | C0 + alpha Cm at 0.6, 0.8, 1.0 pF (pF) | alpha | C0 (pF) | capsule share at 0.8 pF | k measured (kHz/fF) | k from charge balance alone (kHz/fF) |
|---|---|---|---|---|---|---|---|
| tt | 48.8 | 3.117, 3.796, 4.454 | 3.34 | 1.11 | 0.71 | 14.05 | 16.76 |
| slow | 46.9 | 3.088, 3.784, 4.464 | 3.44 | 1.03 | 0.73 | 13.90 | 15.84 |
| fast | 50.8 | 3.255, 3.923, 4.564 | 3.27 | 1.30 | 0.67 | 13.39 | 17.08 |

The weak-stage share w of the half period, from the phase crossings at vring/2 at tt, is 0.60, and the capsule stages carry 0.40. The drive exponent m = d ln I / d ln vring is 3.7 from the ratio of measured to charge-balance k at tt (0.84 = 1 - w/m), and 4.4 from two header ratios at slow (9 and 9.5, 2.3 uA more ring current for 7.8 mV more rail). The ratio of measured to charge-balance k is 0.88 at slow and 0.78 at fast.

C0 is about twice the budget of 50 fF a phase plus the pads and Cp1, because the 0.5 um capsule stages carry 19 um2 of gate on ph1 (stage 2) and 8 um2 on ph5 (stage 1), and stage 2's drains are wide. The capsule share of 0.67 to 0.73 is therefore below the plan's 0.75. The share target serves k, and k stays at 13 kHz/fF or more at every corner on the schematic because f0 was raised to 17 to 20 MHz, so the share was not pursued further.

## Header current and headroom

The header ratio was raised from 4.5 to 9.5 (about 49 uA in the ring at tt), which puts f0 at 17 MHz or more at slow for k of 13 kHz/fF or more, and at about 20 MHz at fast. The header devices were kept as drawn, so only the mirror's diode in `sukcco_bias` changed. At 1.08 V and -20 C the rail of 0.71 V left 0.118 V across the header source device and 0.258 V across its cascode, with the cascode gate diode at 3/2 um. A weaker diode (2/2.5 um) lowers the cascode gate and splits the headroom into 0.189 and 0.180 V. Diodes at 1/4, 1/3 and 1.5/4 um overshot, leaving the cascode at 0.05 to 0.07 V (runs at slow on copies of the tree).

## Decap and rail time constant

The rail must dip by at most 20 mV at a capsule edge. With 54 pF the dip was 7 to 8 mV, and 36 pF (four 75 by 80 um cap_cmim devices) gives about 11 mV. The rail time constant is the decap times the rail's small-signal resistance dV/dI, which two header ratios give as 3.4 kOhm at slow and 4.0 kOhm at fast, so tau is 120 to 145 ns. The `sense` bench holds every capsule state for 1 us, about seven time constants, before it measures. The `sense_settled` row shows what is left of the step.

## Restorer static current and power-down state

The first restorer set its latch in power-down with a weak PMOS from the vdda side of `xpsa` to node `a`, gated by vring. While the ring runs, vring lies well below vdda, so this device conducted whenever the phase was high, into node `a`, which `xma` held low. On the `restore` testbench the first restorer drew 133 nA at tt and 712 nA at fast with its input held high, against 0.07 and 3.8 nA with it held low (single ngspice runs of the testbench outside signoff with the corners' settings, schematic).

No pull-up can fix this, because in power-down with the phase high every vdda node of the cell has the same level as in a running ring with the phase held high. Only vring differs, and a device that vring turns on in power-down still sees up to 0.9 V of gate drive at fast while the ring runs. The pull-up was therefore removed, and the cross-coupled NMOS `xna` and `xnb` make the latch static. In power-down it keeps the level the phase had when vring fell, with only leakage. The power-down cell holds ph3 low, so `clk1` and `clk4` stay high in power-down and the others low. The logic does not use these levels while `en` is low, and `frame_valid` waits 28 frames after a wake-up. A defined low in power-down would need a vdda-level enable into the restorer.

The same testbench also showed a late rising edge on the capsule phase. A ramp from -0.6 V to the rail in 20 ns came out 1.57 ns later than a 3 ns edge at tt, because the input inverter and the second stage lagged the slow input. The devices on the counted edge were therefore made strong and the others minimum. The input NMOS is 0.9 by 0.5 um, because an lv NMOS at 0.35 V gate drive carries 2.66 uA/um at 0.5 um length against 0.22 uA/um at 0.13 um (tt). The input PMOS is left weak, so the trip lies below vring/2. The gate of `xpsb` moved to vss, so that `inb` drives only the second stage and `xmb`. The input load on a ring phase rose from 2.4 to 4.5 fF. The project row `restore_static` holds each restorer below 20 nA, so five restorers draw at most 0.1 uA, a third of the 0.3 uA power-down target at fast.

| figure | tt | slow | fast |
|---|---|---|---|
| static vdda current, input low / high (nA) | 0.125 / 0.086 | 0.0073 / 0.0087 | 7.87 / 6.96 |
| power-down vdda current, rail at vss (nA) | 0.11 | 0.044 | 4.97 |
| worst rising delay (ns) | 1.77 | 2.95 | 3.01 |
| worst plain to capsule delay difference (ns) | 0.29 | 1.01 | 0.83 |
| input load (fF) | 4.52 | 4.15 | 4.55 |
| missing or extra edges and runts | 0 | 0 | 0 |

The figures come from `signoff sim signoff/sukcco.toml restore --corner C --samples 0 --schematic`, on the schematic. The delay differences at slow and fast exceed the 0.3 ns aimed for, and they enter the edge spread that the `sense` bench measures with the restorers in place.

## Dips of the first-order counter

The first model runs on the extracted ring met the specification's `sqnr` row with room (58 to 64 dB at the corners' own f0) but missed the project row `sqnr_any_f0`, the least SQNR over every placement of f0 against the frame clock. The scan in 1 kHz steps gave 50.12, 49.37 and 48.70 dB at tt, slow and fast (`signoff sim signoff/sukcco.toml model`, model on the extracted ring, k of 14.69, 14.62 and 13.78 kHz/fF, edge spreads of 0.012 to 0.018 cycle), and 0.07 to 0.44% of the scan lay below 50 dB.

The cause is the first-order quantizer, not the edges. The frame count tracks 5 f / f_frame, and where the ring's deviation k times 9 fF just reaches a multiple of f_frame / 5 (550 kHz), the count's fractional part stalls near zero at each peak of the tone and its error turns into low-frequency tones. The dips are 1 to 2 kHz of f0 wide, so a scan in 5 kHz steps may step over them (the Edge spacing table of the architecture, made in 5 to 10 kHz steps, gives 51 dB for equal delays at 14 to 16 kHz/fF). With evenly spaced edges the counter model alone (2^16 frames, 1 kHz steps over 2.75 MHz) gives these least values:

| k (kHz/fF) | 14.7 | 17 | 19 | 21 |
|---|---|---|---|---|
| least SQNR over the scan, even edges (dB) | 48.8 | 50.5 | 51.2 | 53.0 |

Between 200 Hz steps near a dip the SQNR moves by up to 3 dB at 14.7 kHz/fF and by less than 1 dB at 17 kHz/fF. Even edges alone therefore do not reach 50 dB at every f0, and k must rise to about 17 kHz/fF or more at every corner.

## Noise budget

The A-weighted SNR, estimated from `.noise` of the header with its bias and of the ring stages held at half the rail, misses the stretch row by about 16 dB (34 dBA at every corner for the ring of commit 348a043, `model` bench). Flicker noise of the bias mirror dominates, because the header repeats the mirror's noise current 9.5 to 12 times. Its part alone gives 32 dB in 6.8 kHz unweighted, the header source device's flicker 43 dB and quantization 58 to 64 dB. Reaching 50 dBA needs about 20 dB less mirror flicker, which gate area alone gives only at some 100 times the area, or a lower mirror ratio at a larger bias current. Neither was tried, because the row is a stretch row.


## Sensitivity raised for the counter's dips

k was raised from about 14 to about 19.5 kHz/fF. Fast binds, because k / f0 is lowest there and f0 must stay at or below 30 MHz. The attempts, each with the least SQNR over the f0 scan from the counter model with the run's own edges and k:

| attempt | change | f0 tt, slow, fast (MHz) | k tt, slow, fast (kHz/fF) | edge spread tt, slow, fast (cycles) | least SQNR over the scan (dB) |
|---|---|---|---|---|---|
| 1 | the ring of commit 348a043, header ratio 9.5 (49 uA), extracted | 20.17, 18.38, 21.50 | 14.69, 14.62, 13.78 | 0.012, 0.018, 0.013 | 50.12, 49.37, 48.70 (`model` bench) |
| 2 | header current alone raised to about 68 uA, extracted, fast only | 27.09 at fast | 16.20 at fast | 0.020 at fast | 49.54 at fast (counter model) |
| 3 | stage 2 at 17/0.25 and 6/0.25 um, 71 uA from an ideal source, ring on its schematic | 26.39, 25.33, 27.27 | 19.74, 20.32, 18.04 | 0.018, 0.030, 0.018 | 52.39, 51.54, 51.01 (counter model) |
| 4 | as 3, stage 1 at 18.9/0.5 and 5.9/0.5 um, weak stages resized for the edge pairs, header ratio 12 (62 uA), extracted | 26.42, 23.71, 29.15 | 19.97, 19.46, 19.51 | 0.003, 0.019, 0.017 | 53.7, 52.8, 50.9 (`model` bench, CI run of commit 42adeaf) |

Raising the current alone lowers k / f0 at fast (0.64 to 0.60 kHz/fF per MHz), because the rail rises and the drive exponent falls, so f0 would pass 30 MHz before k reached 18.5. The gain in attempts 3 and 4 comes from the capsule share. A shorter stage 2 puts less gate load on ph1, which lowers C0. Its drive moves more over the corners than that of the long weak stages, which is why the edge pairs were balanced between slow and fast again and stages 3 to 5 now differ from each other. Stage 2 at 0.25 um departs from the 0.5 um rule of the ring above, which the edge spread rows keep in check. The figures of attempts 2 to 4 come from single `signoff sim signoff/sukcco.toml sense` runs on copies of the tree, or from the same bench with an ideal current source in place of the header where it says so.

## Ten equal transitions and the capsule pair

Counting both edges makes all ten transitions of a ring cycle quantizer levels, so the rising and the falling delay of every stage must each be a tenth of the period, measured between successive phase crossings at vring/2. The ring of commit 42adeaf balanced pairs of a fast and a slow transition for five even rising edges, and its ten crossings lay up to 0.043 cycle from an even set at tt.

The sizes were searched outside the sign-off with the ring on its schematic, an ideal rail current into 36 pF, the capsule, the pad estimates, 5 fF a phase for the restorer inputs and the per-phase wire capacitance of the extracted ring (13, 8, 2, 2 and 7.5 fF on ph1 to ph5), at the three corners. A Gauss-Newton search on the logarithms of the widths, and in later attempts of the capsule stages' lengths, minimised the residuals of the ten crossings from an even set at all three corners, weighted towards the worst corner. Penalties held the rail at slow to 0.715 V or less, for the header's headroom, and k / f0 at fast to 0.61 kHz/fF per MHz or more, because k of 14 kHz/fF at an f0 of 23 MHz needs it.

One pair of transitions limited every attempt. ph1 falls through vring/2 quickly, and the capsule then kicks ph2 below vss. While xp2 lifts ph2 back, the capsule current flows through xn1, so ph1 sits on a plateau at about a quarter of vring, which cuts the gate drive of xp2. At slow, where the PMOS is weakest, the rise of ph2 stretched to 0.13 to 0.16 cycle while the fall of ph1 shrank to 0.07 to 0.08. A weak xn1 raises the plateau and a strong one speeds the fall of ph1, so the two transitions trade against each other through xn1. Long capsule-stage NMOS devices (xn1 at 0.9 to 2 um, xn2 at 1.4 to 1.6 um) made that split track over the corners.

| attempt | change | worst ten-crossing spread tt, slow, fast (cycles) | cause of the miss |
|---|---|---|---|
| 1 | each width scaled by its transition's error, lengths of commit 42adeaf | 0.025, 0.030, 0.031 (best of eight steps) | stage 2 rise did not answer to xp2, because the ph1 plateau starves it |
| 2 | Gauss-Newton on the widths, stage 2 at 0.5 um | 0.021, 0.028, 0.013 | the ph1 fall and ph2 rise pair at slow |
| 3 | lengths free as well | 0.006, 0.012, 0.013 | met, but the rail at slow rose to 0.85 V, which leaves the cascoded header 0.23 V |
| 4 | as 3 with the rail bound at slow | 0.015, 0.020, 0.009 | the pair at slow again |
| 5 | a keeper inverter from ph2 back to ph1 | 0.019, 0.027, 0.016 (best of three steps) | a strong keeper fought xn1 after ph1 had crossed and raised the plateau (stage 2 rise 0.19 cycle at slow), so the search shrank it back to the trade of attempt 2 |
| 6 | xn1 long (2 um), rail bound | 0.010, 0.012, 0.015 | met, but k / f0 at fast was 0.56 kHz/fF per MHz, so k of 14 needs f0 above 25 MHz |
| 7 | as 6 with the k / f0 bound, lengths free, current lowered to 60 uA at tt | 0.010, 0.012, 0.009 | met with k / f0 of 0.61 at fast |
| 8 | as 7, the residuals shifted by the difference between the extracted ring and the search's own netlist (0.005 to 0.010 a transition, the same at every corner) | 0.010, 0.012, 0.011 on the extracted ring (`ring_alone`, 58 uA), 0.018, 0.027, 0.024 on the restored edges (`sense`) | the restorer lags a slow input ramp, so the restored edges of the slow transitions came late (below) |
| 9 | search on the restored edges, the five restorer schematics in the search's netlist, residuals shifted by the difference from `sense` | 0.007, 0.013, 0.008 restored (`sense`), 0.016, 0.022, 0.013 raw (`ring_alone`, 58 uA, 3 fF a phase) | the ring's own raw crossings missed their 0.02 limit at slow, because the sizing had moved them to take up the restorer's lag |
| 10 | restored and raw crossings in one search, the larger of the two worst spreads minimised, a line search over the step, k / f0 held to 0.60, header ratio 11.2 | 0.006, 0.012, 0.011 restored (`sense`), 0.013 worst raw (`ring_alone`, 60 uA, 5 fF a phase) | final sizes |

The restorer's input inverter trips at vring/2 with its devices 100 to 170 mV below threshold, so its delay grows with the input's transition time. The restored edges of the ten transitions therefore carry different delays, by up to 0.017 cycle between the slow fall of ph4 and the fast transitions, and an even set of raw crossings does not give an even set of restored edges. The search of attempts 9 and 10 put the restorer schematics on the ring phases and judged the restored edges, and took the remaining differences from the extracted `sense` runs (0.011 cycle or less a gap, nearly equal at the three corners). The raw crossings and the restored edges then trade against each other, at slow by about 0.033 cycle in sum, so attempt 10 balances them. Raising the header ratio from 10.85 to 11.2 keeps k at fast at 14.1 kHz/fF with k / f0 of 0.596.

The figures of attempts 1 to 7 come from the search's own runs on the schematic. Attempt 8's come from `signoff sim signoff/sukcco_ring.toml ring_alone --corner tt,slow,fast` on the extracted ring, whose crossings the `ring_edge_spread_ten` row judges. The extracted ring ran 1.4 to 3% faster and put 0.008 to 0.010 cycle more into the stage 2 transitions than the schematic, because the drawn capsule stages carry more junction and wire capacitance.

## Corner crossings

`make crossings` runs the `sense` bench once, without mismatch, at each crossing of the specification's ranges that the sign-off corners leave out, and with iref 5% off at the ends of the f0 window, with the ring, header and restorers extracted (`signoff sim signoff/runs/crossings.toml sense`, commit 3e21e57, 1589 s with two jobs). Slow and cold is the slow corner itself. The bench scales iref with the parameter `iref_scale`, which only the crossing corners set.

| figure | slow (ss, 1.08 V, -20 C) | fast at 1.08 V (ff, 85 C) | slow, best-case passives | fast, worst-case passives | fast, iref 5% high | slow, iref 5% low | fast and cold (ff, 1.32 V, -20 C) |
|---|---|---|---|---|---|---|---|
| f0 (MHz) | 20.43 | 23.26 | 20.50 | 23.55 | 24.40 | 19.69 | 25.05 |
| k (kHz/fF) | 15.13 | 13.96 | 15.14 | 14.04 | 14.42 | 14.68 | 17.19 |
| five-edge spread (cycles) | 0.0099 | 0.0084 | 0.0095 | 0.0086 | 0.0097 | 0.0107 | 0.0043 |
| ten-edge spread (cycles) | 0.0122 | 0.0104 | 0.0119 | 0.0111 | 0.0112 | 0.0128 | 0.0056 |
| vring (V) | 0.678 | 0.593 | 0.679 | 0.597 | 0.608 | 0.671 | 0.586 |
| rail dip (mV) | 13.6 | 13.8 | 16.6 | 11.4 | 14.1 | 13.5 | 13.3 |
| header source and cascode drop (V) | 0.179, 0.223 | 0.223, 0.264 | 0.179, 0.222 | 0.231, 0.492 | 0.237, 0.475 | 0.176, 0.234 | 0.187, 0.546 |
| ph2 min to max (V) | -0.183 to 0.853 | -0.075 to 0.646 | -0.183 to 0.853 | -0.076 to 0.649 | -0.075 to 0.659 | -0.185 to 0.847 | -0.121 to 0.695 |

Every crossing meets the specification's `f0` and `k` rows and the project's `sense_settled`, `edge_spread` and `edge_spread_ten` rows. Two project targets, which CI holds at the sign-off corners alone, are missed at a crossing. Fast and cold runs at 25.05 MHz against the f0 window's 25 MHz, because the PMOS header current and the ring both speed up in the cold, and fast at 1.08 V gives k of 13.96 against 14 kHz/fF. Both are on the pending list. With iref 5% low, slow stays at 19.69 MHz, above the 18 MHz floor. ph2 swings 0.19 V below vss and 0.18 V above vring at most, inside the 0.6 V that review R9 allowed for.

## Mode changes

`make mode-change` runs the whole circuit with its logic in `d_cosim` at typical in three variants, with the ring, header and restorers extracted (`signoff sim signoff/runs/mode_change.toml mode_change`, on the circuit of commit f545340, with the file readers that commit 348a043 moved into `model/measure.py`). In the first, en rises at 1 us and is low for 200 ns from 14.0 us, between two frame clock edges, so no edge samples the low. In the other two, en rises 3 ns before and 3 ns after a frame clock edge. The figures after the last rising en are measured as in the `whole` bench.

| figure | short low | en 3 ns before an edge | en 3 ns after an edge |
|---|---|---|---|
| pre-charge pulse after each rising en (ns) | 545.8, then 436.7 | 366.7 | 724.5 |
| frame_valid high 20 ns after en falls | no | no low | no low |
| settle time from the last rising en (us) | 0.884 | 0.648 | 1.298 |
| settled ring period (ns) | 49.54 | 49.54 | 49.54 |
| valid frames after the last rising en | 23 | 26 | 25 |
| mean count over the last 16 valid frames, expected | 36.750, 36.703 | 36.750, 36.703 | 36.688, 36.703 |
| mean count error (counts a frame) | 0.047 | 0.047 | 0.016 |

Every rising en gives a full pre-charge pulse inside the window of 364 to 727 ns, and the two enables next to a frame edge give the shortest and the longest pulse that the two-flop synchroniser allows. The 200 ns low, which no frame edge sees, still clears the synchroniser and `frame_valid` and restarts the pulse. Every variant settles within 1.3 us and counts within 0.05 count a frame.

## Power-down pull-down left off

The planted fault that leaves off the vring pull-down of `sukcco_pdn` did not move `ipd`. The first power-down bench started with en low, so the rail was never charged, and even from a running state the floating rail draws nothing from vdda once the header is off, because the restorers and the ring only leak at a rail of 0.3 V. The bench now runs the front end from 0.3 us until en falls at 2.5 us and reads the supply current and the rail 3 to 5 us later. A project row `pd_rail` holds the rail below 10 mV there, because a rail left charged gives a different start state at the next wake-up. The fault fails that row (the rail floats at 0.31 V at fast), and `ipd` is unchanged at 0.26 uA with or without it.

## Time step too small at node iref (open)

A `signoff sim signoff/sukcco.toml sense powerdown --corner tt,slow,fast` run on a tree of commit 348a043, which also ran the 20 mismatch samples at slow and fast, lost slow sample 18: ngspice stopped at 1.70 us, 155 ns after the pre-charge pulse ended, with a time step too small at node `iref`. `make mismatch` on the resized ring later ran slow sample 18 of the `rest` bench through, and the same sample of `powerdown` and `sense` ran through on the circuits of commits ba250bf and 348a043 rebuilt from the repository. ngspice draws the mismatch in device order, so a sample number names a seed and not a draw, and a resized netlist draws anew.

The failure came back once without mismatch: a `sense` run at tt on the resized ring, with a restorer still being designed, stopped at 1.275 us with a time step too small at `iref` (`signoff sim signoff/sukcco.toml sense --corner tt --schematic`). The same deck ran through with trapezoidal integration and with gear and a 50 ps maximum step. In the trapezoidal run iref stayed at 0.3803 V within 0.1 mV from 0.8 to 1.6 us, and s0 and vbp were as still, so nothing in the bias moves there. The stop is an integration failure of the gear method on that netlist, not a fault of the bias. The benches keep gear, which the kit's MOS transients need elsewhere, and a recurrence fails the run.

## Parameter name read as a function

A deck parameter named `ln` gave wrong values without an error, because ngspice reads `ln` in an expression as the natural logarithm. Parameters in the decks use whole words.

## Parameters inside a control block

A `.param` value is not visible to the commands of a `.control` block, so measurements written there read undefined values. The benches measure with `.meas` statements in the netlist, which see every `.param`, and pass the few values that a control block needs with `.csparam`.

## Batch run repeated

A deck that holds both a `.tran` line and a `.control` block with `run` simulated twice in batch mode, which doubled every bench time. Decks with a control block end it with `quit` after their one run.

## Co-simulation time reversal

The `d_cosim` model of the logic stopped with a time-reversal error from Icarus when its output delay was 10 ps. With a delay of 1 ns and an event queue of 4096 entries the `whole` bench runs through, and 1 ns is small against the 364 ns frame. The cause inside the co-simulation was not traced further.

## Bench time

CI must land within its two hours on a machine with two cores, so the whole `.ci/run` is held to 150 minutes of processor time and no single simulation may run longer than 5 minutes on an idle core. The CI run of commit 15d611b took 280 minutes of processor time. Its largest parts were the 23 `sense` runs, the planted fault `sns_mb_on_ph3_model`, which reran the `model` bench at three corners with the ring near 57 MHz, `whole` at about 11 minutes a corner and the two-copy `grounded` deck at 8.5 minutes.

The benches were timed as single `signoff sim signoff/sukcco.toml BENCH --corner tt` runs on one idle core, before and after the changes below (user time, commit 15d611b before and commit 3c62dac after, `restore` not timed alone).

| bench | before (s) | after (s) |
|---|---|---|
| `sense` | 232 | 136 |
| `model` | 334 | 256 |
| `whole` | 680 | 187 |
| `grounded`, both copies | 509 | 247 |
| `powerdown` | 91 | 61 |
| `restore_alone` (restorer configuration) | 191 | 143 |

- `sense` and `model` start their first window at 1.6 us, measure windows of 0.3 us and hold each capsule state for 0.7 us before it is measured. The ring period settles after a capsule step with a time constant of about 0.1 us at tt and at slow, so 0.7 us leaves about 0.1% of the step. The ring starts 0.55 us after en (the pre-charge pulse of the bench) and its period is within 0.01% of its settled value 0.8 us later.
- A window of 0.3 us holds only six ring cycles, so f0 and k are now taken from whole cycles of both edges of every restored phase, averaged over the ten edge sequences, in the post script (`model/ring.py`, `edges_frequency`). The deck's own measurement over five periods of clk3 read k 1.2% lower at tt, 0.3% lower at slow and 0.05% higher at fast than this mean over the same 0.6 us windows of one run, because each crossing carries its own interpolation error of a few picoseconds. With the short windows the mean gives 15.33, 15.17 and 14.12 kHz/fF at tt, slow and fast, within 0.3% of its value on the long windows.
- A truncation tolerance trtol of 20 in `sense` took 17 to 25% off its time, but moved k at fast by 0.3%, where k has 0.8% of margin over its target of 14 kHz/fF. A reltol of 1e-3 halved the time and moved k at tt by 2.2%. Both were dropped, and the analog benches keep reltol 1e-4 and trtol 7.
- ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE `A` devices, and its log says so. In `whole` this doubled the time points, not the logic events. The deck sets `.option xtrtol=7` and, because its figures need the ring period only to 0.1%, reltol 1e-3. At tt this gave a settled period within 0.025% of the reltol 1e-4 run, the same 18 valid frames and a count error of 0.017 against 0.057.
- The two copies of the `grounded` deck ran unrelated rings, whose edges set the time step together. The copies now run one after the other in the command bench `bench/grounded.py` on the same deck with the capsule's wiring chosen, and the ratio moved from 3.63 to 3.645 at tt.
- The restorer benches count edges over 17 cycles at 32 MHz and 8 at 15 MHz (205 to 738.6 ns) in place of 1 us, and take the delays on cycles 14 and 6. The static and power-down windows of `restore` moved inside that time. `restore_alone` keeps its 20 ps step, because with 50 ps its ideal-restorer test read 0.027 ns of skew from equal delays, against 0.02.
- `powerdown` enables at 0.3 us, powers down at 2.5 us and reads the current and the rail 3 to 5 us later.
- The planted fault `sns_mb_on_ph3` runs the ring at 56.6 MHz, where one `sense` run took 291 s at tt against 136 s. The fault now fails `sense_edge_order`, the model's counter on the sense run's own restored edges at tt (5 edges out of the ring's order under the fault at tt), so it costs one `sense` run in place of three `sense` and three `model` runs. The `model` bench's `edge_order` row still holds the order at every corner.

The CI run on a clean clone of commit d2f0525 took 28 min 37 s on 8 cores and 134 minutes of processor time (user plus system), of which the OpenROAD flow of the logic with the decimator took about 27 minutes (26.8 minutes in a separate `make flow-bench` on the same tree). The 20 mismatch `sense` runs remain the largest part.

Saving only the nodes that a figure needs changed nothing (531 s against 530 s with several threads), and KLU was no faster on `sense` (kit notes). The logic compiled by Verilator (`ngspice vlnggen`) gave the same counts as Icarus and was no faster with one thread. The logic's wait before frame_valid is 12 frame periods (4.4 us), cut from 28 when `whole` was first timed, and the `whole` deck simulates 12.5 us.

## Restorer with equal rising and falling delay

The logic counts both edges of every phase, so the restorer must give both output edges with equal delay. The first restorer waited for its weak latch pull-up on the falling edge and tripped well below vring/2. The new cell has a balanced input inverter (0.16 um pmos, 0.2 um nmos) whose trip lies within 3 mV of vring/2 at every corner, detects a rising phase where its output leaves vring and a falling phase where it leaves vss, and builds the output as b or (not a and m) from a static latch, so no edge waits for a pull-up. On the extracted cell the rising and falling delays differ by 0.15 to 0.18 ns (`restore` bench, tt, slow and fast).

The cell's own stretch row `restore_capsule` is not met. At vring/2 the input devices sit 100 to 170 mV below threshold, so the inverter lags a slow ramp, and both edges of a capsule phase come 2.7 to 4.1 ns later than those of a plain phase. With the ring of attempt 8 this left the ten restored edges 0.018 to 0.027 cycle from an even set. The ring of attempt 10 takes the lag up in its sizing (Ten equal transitions and the capsule pair), and `signoff sim signoff/sukcco.toml sense --corner tt`, `--corner slow` and `--corner fast` give 0.0059, 0.0122 and 0.0109 cycle with the ring, header and restorers extracted.

## Mismatch at slow and fast

`make mismatch` runs the `rest` bench (capsule at rest, one 0.6 us window from 2.5 us) over 20 fixed-seed mismatch samples at slow and at fast (`signoff sim signoff/runs/mismatch.toml rest --corner slow,fast --samples 20`, ring, header and restorers extracted). Its first run used an intermediate ring with header ratio 12.5 and the first restorer. All 40 samples ran, and the ten-edge spread missed its 0.02 limit in every sample (0.061 to 0.092 cycle), because the first restorer's falling edges were late.

The run on commit 3e21e57 (ring of attempt 10, header ratio 11.2) took 1134 s with four jobs, and all 40 samples ran.

| figure, 20 samples | slow | fast |
|---|---|---|
| f0 (MHz) | 20.15 to 20.75 | 23.56 to 24.00 |
| five-edge spread (cycles) | 0.0058 to 0.0173 | 0.0074 to 0.0140 |
| ten-edge spread (cycles) | 0.0082 to 0.0206 | 0.0107 to 0.0159 |

Slow sample 8 misses the ten-edge limit of 0.02 cycle by 0.0006, and it is on the pending list. At slow the raw crossings and the restored edges trade against each other (Ten equal transitions and the capsule pair), and the nominal slow corner already spends 0.012 cycle, so the weak stages' threshold mismatch takes the rest. A restorer whose delay does not grow with the input's transition time would remove the trade.

## Planted fault lost to the SQNR scan

The CI run of commit 9cc0a0e failed the planted fault `sns_mb_on_ph3`. With the membrane on phase 3 the ring speeds up with a larger capsule, and the `sense` post script stopped with an error on the negative k before printing anything, so signoff read no k at all and could not see the `k` row fail. The post script now prints the edges, f0 and k first and leaves `sqnr_any_f0_db` unprinted when k is not positive, so its row reads no value and fails. In the CI run of commit 3e21e57 the post script reads k of -2.25 kHz/fF at tt under the fault, and the fault check passes with the `k` row failed.

## Decimator power

The first routed decimator drew 122 uW at 2.75 MHz and tt against its target of 40 uW (`make flow-bench`, activity of the netlist testbench). Of that, 86.5 uW was combinational. The read selects of the two FIR histories were decoded from the sample phase, which changes at every frame clock edge, so the history multiplexers and the 25 by 16 bit multiplier switched every frame, while the accumulator takes a product in only 25 frames of 172. The comb subtractors likewise followed the CIC's last integrator at every frame. The selects now hold at zero outside the multiplier's steps, the product is forced to zero there, and the comb adders see the integrator only in the frame before a comb edge. With these changes `make flow-bench` gives 51.65 uW, still above the target. Of the cells under the decimator, the 75 CIC integrator flops take 15.9 uW and the combinational cells, mostly the integrators' adders, 15.0 uW, and the clock tree of the every-frame flops takes most of the rest. Both follow from a 25-bit third-order CIC at the frame rate, so the next step is to prune the integrators' low bits (Hogenauer's register pruning), which changes the reference's arithmetic with the RTL's.

The first form of the product mask, `multiply ? pair * coefficient : '0`, failed the decimator bench on every case. The unsigned, unsized zero made the whole conditional unsigned, so the product of two signed operands was formed unsigned. The zero is now the signed constant 41'sd0.

## Clock trees of the logic

With the stock buffer list, the clock tree builder took `sg13g2_buf_16` at every level, and the five ring clock trees alone drew about 64 uW at 22.75 MHz. The flow now builds the trees from `sg13g2_buf_2`, `sg13g2_buf_4` and `sg13g2_buf_8`, which cut the clock power of the logic from 115 to 75 uW with no loss of slack.

## Power from a register-level dump

`read_vcd` annotates a net by the name of a cell pin, so a dump of the RTL annotated only the 36 top ports, and filling the internal nets from register names made OpenSTA's estimate of the decimator 1.9 mW. The flow therefore runs a testbench on the routed netlist with the kit's cell models and reads its dump, which annotates 39593 of 39596 pins (the other three are antenna diodes). OpenSTA also prices a clock net at its SDC period whatever the dump holds, so the power step redefines every clock at the rate the testbench measured. OpenROAD's hierarchical mode wrote a netlist with nets that cross a module edge left unconnected, so the flow runs flat with the two module instances kept whole in synthesis, and the power of each is the sum of the cells named under it.
