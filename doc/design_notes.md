# Design notes

Each entry is a failure met while designing sukcco, with its cause and the fix taken. Every figure is from the schematic with estimated wire and pad loads. Figures of the final sizes come from the sign-off run of the README. Figures of sizes that were tried and dropped come from single `signoff sim signoff/sukcco.toml sense --corner C` runs of those sizes, whose netlists were not kept.

## Rail voltage and f0 at tt

The first ring used 2 um NMOS and 4 um PMOS devices with a header ratio of 4.41. In the CI sign-off run of that version it put f0 at tt at 14.58 MHz, between the keep-out bands, but the rail settled at 0.61 V, below the 0.65 to 0.7 V of the plan. Because the capsule dominates the ring capacitance, narrower ring devices raise the rail at nearly the same frequency. With 1.5 um and 3 um devices the rail rose to 0.64 V at 14.46 MHz, and with 1 um and 2 um devices to 0.69 V at 14.19 MHz, inside the band around 14.30 MHz. The ring kept 1.25 um and 2.5 um devices between the two, and the header ratio was raised to 4.5 to move f0 up into the next gap. The `sense` run at tt now gives 14.597 MHz, 11.89 kHz/fF and a rail of 0.665 V, 170 kHz clear of the band around 14.30 MHz and 126 kHz clear of the band around 14.85 MHz.

The bands are k times 9 fF plus 20 kHz either side of every multiple of 550 kHz, so at 12 kHz/fF each band is about 250 kHz wide and the gaps between them are only about 300 kHz.

## f0 at fast sits in a keep-out band (open)

At fast the same ratio gives 20.402 MHz with 15.63 kHz/fF, 52 kHz from 20.35 MHz, where the band reaches 161 kHz either side. The slow corner, at 11.297 MHz, clears its nearest band by 143 kHz. The three corners move at different rates with the header current. A straight-line estimate from runs at ratios of 4.32 and 4.5 found ratios that clear all three, but only with margins below about 100 kHz. The best of them, 4.7, was tried. It moved f0 at tt to 15.23 MHz, 34 kHz from the band around 15.40 MHz, and stopped the `sense` run at slow with a time step too small at node `iref`, whose cause was not traced. The ratio of 4.5 was kept. This stays open with the `sqnr` row, whose model must also scan f0 over 2.75 MHz at each corner. A frame-synchronous dither of the header current is the candidate fix.

## Header headroom at slow

Sizing the header current from equation (5) of the reference paper, as the plan first did, needs a ring rail above vdda at 1.08 V and -20 C. The current was instead set from the charge per cycle measured in the first ring run with the capsule, and the ring devices were kept wide enough that the rail stays below 0.75 V at slow. The `sense` run at slow gives a rail of 0.741 V and leaves 0.150 V across the source device and 0.189 V across the cascode at 1.08 V.

## Parameter name read as a function

A deck parameter named `ln` gave wrong values without an error, because ngspice reads `ln` in an expression as the natural logarithm. Parameters in the decks use whole words.

## Parameters inside a control block

A `.param` value is not visible to the commands of a `.control` block, so measurements written there read undefined values. The benches measure with `.meas` statements in the netlist, which see every `.param`.

## Batch run repeated

A deck that holds both a `.tran` line and a `.control` block with `run` simulated twice in batch mode, which doubled every bench time. The `sense`, `grounded` and `powerdown` benches hold no control block and rely on batch mode to run the analysis once. The `whole` bench needs a control block to write its waveforms, so it ends that block with `quit` after its one run.

## Co-simulation time reversal

The `d_cosim` model of the logic stopped with a time-reversal error from Icarus when its output delay was 10 ps. With a delay of 1 ns and an event queue of 4096 entries the `whole` bench runs through, and 1 ns is small against the 364 ns frame. The cause inside the co-simulation was not traced further.
