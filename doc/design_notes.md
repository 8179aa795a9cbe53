# Design notes

Each entry is a failure met while designing sukcco, with its cause and the fix taken. Figures are from the schematic at the corner named.

## f0 between the keep-out bands

The first header ratio did not place f0 at tt between the keep-out bands of the frequency plan. The bands are k times 9 fF plus 20 kHz either side of every multiple of 550 kHz, so at 12.2 kHz/fF each band is 260 kHz wide and the gaps between them are only 290 kHz. The header diode was resized to a ratio of 4.41, which gives 14.58 MHz in the `sense` run at tt, 150 kHz above the band at 14.30 MHz and 140 kHz below the band at 14.85 MHz.

## f0 at fast sits in a keep-out band (open)

The same ratio gives 20.86 MHz at fast with 14.8 kHz/fF, 40 kHz from 20.90 MHz, where the band reaches 154 kHz either side. The slow corner clears its band by 100 kHz. The three corners move at different rates with the header current, so no single ratio is known yet to clear all three. This stays open with the `sqnr` row, whose model must also scan f0 over 2.75 MHz at each corner. A frame-synchronous dither of the header current is the candidate fix.

## Header headroom at slow

Sizing the header current from equation (5) of the reference paper, as the plan first did, needs a ring rail above vdda at 1.08 V and -20 C. The current was instead set from the charge per cycle measured in the first ring run with the capsule, and the ring devices were made wide enough that the rail settles at 0.69 V at slow. That leaves 0.15 V across the source device and 0.24 V across the cascode in the `sense` run at slow.

## Parameter name read as a function

A deck parameter named `ln` gave wrong values without an error, because ngspice reads `ln` in an expression as the natural logarithm. Parameters in the decks use whole words.

## Parameters inside a control block

A `.param` value is not visible to the commands of a `.control` block, so measurements written there read undefined values. The benches measure with `.meas` statements in the netlist, which see every `.param`.

## Batch run repeated

A deck that holds both a `.tran` line and a `.control` block with `run` simulated twice in batch mode, which doubled every bench time. The benches hold no control block and rely on batch mode to run the analysis once.

## Co-simulation time reversal

The `d_cosim` model of the logic stopped with a time-reversal error from Icarus when its output delay was 10 ps. With a delay of 1 ns and an event queue of 4096 entries the `whole` bench runs through, and 1 ns is small against the 364 ns frame. The cause inside the co-simulation was not traced further.
