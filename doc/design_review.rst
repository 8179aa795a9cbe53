Design review
=============

The plan was reviewed before circuit design by reading it against the requirements, looking for cases that fail in normal operation, at limits, at mode changes and against the budgets. A second reading added the cases S1 to S3, and the reading of the first transistor circuit added R10 to R16. Each row gives the failing case, its severity, the fix taken and the test or run that covers it. A row is marked open where its test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - SQNR collapses when f0 lies near a multiple of f_frame / 5 (550 kHz), because the counter error turns into in-band tones. The plan's counter model gives 37 to 42 dB there with the capsule's edge pairs. No model of this project has run yet.
     - high
     - The keep-out frequency plan of the first circuit is retired, because f0 moves continuously over process, supply, temperature and mismatch (S1). The fix is even edge spacing (R10), with which tones reach the band only near multiples of 550 kHz and stay small. The model takes the measured edge times and reports the SQNR at each corner's f0 and its minimum over an f0 scan of 2.75 MHz.
     - ``edge_spread`` and ``edge_spread_mismatch`` rows (``sense``); ``sqnr`` row and project rows ``sqnr_any_f0`` and ``sqnr_any_f0_mismatch`` (``model``)
   * - R2
     - The capsule stage carries most of the delay, so the five rising edges fall in pairs and, by the plan's estimate, a 16-frame count can err by up to 2.25 counts from quantization alone.
     - high
     - The function rows hold the magnitude of the mean error a frame over the last 16 frames to 0.5 count, with the ring period taken from the same frames.
     - ``function_typical`` and ``function`` rows, ``whole`` bench
   * - R3
     - The header current read from equation (5) of the reference paper needs a rail above vdda and leaves no headroom for the cascoded header at 1.08 V and -20 C.
     - high
     - The header current is sized from the measured charge per cycle. The ``sense`` run at slow prints the rail and the drop across each header device. The cascode gate bias splits the slow-corner headroom between the two devices (design notes, Header current and headroom).
     - ``sense`` at slow (prints vring_v, vsd_source_v and vsd_cascode_v), ``f0`` and ``k`` rows
   * - R4
     - A model fitted at rest and at plus and minus 9 fF and compared with the same points tests nothing, and vring moves with Cm.
     - medium
     - The model fits 1/f against Cm at 0.6, 0.8 and 1.0 pF and compares its slope with its own plus and minus 9 fF runs.
     - ``model_agreement`` row (``model``)
   * - R5
     - One start-up for each capsule value takes CI past 30 minutes.
     - medium
     - One start-up a run, with the capsule stepped by switched bench capacitors in the same transient.
     - ``sense`` and ``grounded`` benches, CI time in the README
   * - R6
     - ``pre`` from a two-flop synchroniser misses an en low time shorter than one frame, and a stopped frame clock or held reset leaves it high.
     - medium
     - A low en or rst_n asynchronously clears the synchroniser, ``pre`` is gated by both, and the pre-charge drives towards a target.
     - logic testbench (short en low time, en near a frame edge, stopped frame clock, held reset); ``make mode-change`` on transistors at typical (design notes, Mode changes)
   * - R7
     - If power-down opens the iref path, the bench reference charges the pin above vdda.
     - medium
     - The power-down switch shunts iref to vss, and the bench reference has its own supply.
     - ``ipd`` row at fast (prints iref_v)
   * - R8
     - The A-weighted budget named only header flicker, while quantization takes 50 to 75% of the allowed noise by the plan's budget.
     - medium
     - The noise budget counts quantization, ring devices and header flicker together. Header flicker is reduced by a 240 um2 source device.
     - ``snr_a`` stretch row with its parts printed by ``model`` (missed, design notes, Noise budget)
   * - R9
     - The capsule drives ph2 beyond the rails, so the ph2 restorer sees its input below vss and above vring.
     - medium
     - The restorer's first stage runs on vring. The ``restore`` bench drives it from -0.6 V to vring + 0.6 V at both ends of each corner's rail range. The ``sense`` bench prints the extremes of ph1 and ph2.
     - ``restore_edges`` row at every corner, ``sense`` extremes
   * - S1
     - f0 moves continuously with process, supply and temperature and crosses keep-out bands between the sign-off corners, so a part between them can miss 50 dB while the ``sqnr`` row passes.
     - high
     - The keep-out plan is retired. The edges are made even (R10), and the model's project row ``sqnr_any_f0`` takes the minimum over an f0 scan of 2.75 MHz at each corner and over the mismatch samples.
     - ``edge_spread`` rows; ``sqnr_any_f0`` and ``sqnr_any_f0_mismatch`` (``model``)
   * - S2
     - ``frame_valid`` could be asserted from the first frame after wake-up, so up to 28 counts from an unsettled ring or from stale synchroniser samples are taken as valid.
     - medium
     - ``frame_valid`` is cleared asynchronously while en or rst_n is low and rises only when the count covers a frame that began at least 28 frame periods (10.2 us) after wake-up.
     - logic testbench, ``whole`` bench
   * - S3
     - The sense bench could count start-up drift as sensitivity, because rest, +9 fF and -9 fF are measured in sequence while the ring may still settle.
     - medium
     - The bench steps +9, -9 and +9 fF in equal windows and takes the +9 fF frequency as the mean of the outer two. The project's own row ``sense_settled`` fails the run when the outer two differ by more than 0.1%.
     - ``sense_settled`` row
   * - R10
     - With five equal stages the restored rising edges fall in two clusters (0, 0.465, 0.484, 0.878 and 0.944 of a cycle at tt in the first circuit), which no placement of f0 can make up for.
     - high
     - The stages are sized so that each gap between successive rising edges, one stage's falling delay plus the next stage's rising delay, is a fifth of a cycle. Every ring device is 0.5 um long or more, so the balance holds over the corners (design notes, Edge clusters of five equal stages).
     - ``edge_spread`` row on ``sense`` at every corner; ``sqnr`` and ``sqnr_any_f0`` (``model``)
   * - R11
     - The restorer's power-down pull-up ``xpk`` conducted with ``xpsa`` into node ``a`` while the ring ran, a static current of 284 nA at tt and 389 nA at fast with the input high.
     - low
     - The pull-up is replaced by a weak NMOS latch that holds the last level in power-down and adds no static path while the ring runs.
     - ``restore`` bench at every corner, project row ``restore_static``
   * - R12
     - Threshold mismatch of the weak stages moves the edges, and the mismatch run judged only k.
     - high
     - The weak devices have 0.84 to 4.7 um2 of gate each, and the edge spread is held in every one of the 20 mismatch samples.
     - ``edge_spread_mismatch`` row and project row ``sqnr_any_f0_mismatch`` (20 samples at tt)
   * - R13
     - With equal delays only the capsule stages' share of the half period scales with Cm, so k falls below the charge-balance figure by 1 - w/m.
     - medium
     - alpha, w and m were measured (3.3 to 3.4, 0.60 and about 3.7 to 4.4), and f0 was placed at 17 MHz or more at slow, so k stays at 13 kHz/fF or more at every corner on the schematic.
     - ``k`` row at every corner; design notes, Charge weight, weak-stage share and drive exponent
   * - R14
     - A larger decap gives a rail time constant of 90 to 180 ns, so a capsule step held 1 to 1.75 us is under-read.
     - medium
     - The rail time constant is 120 to 145 ns with 36 pF, and each state is held 1 us, about seven time constants, before it is measured.
     - ``sense_settled`` row; ``model_agreement`` (``model``)
   * - R15
     - The budget rows did not fit together (12 MHz at slow caps k near 12.6 kHz/fF, 60 uA gives 44 MHz at fast).
     - medium
     - With every ring device 0.5 um long or more, f0 spans only about 1.2 times over the corners, so a single header ratio of 9.5 puts f0 at 18.38 MHz at slow and 21.50 MHz at fast (CI run of commit 348a043, ring, header and restorers extracted).
     - ``f0`` and ``k`` rows at every corner
   * - R16
     - Stage 5 drives the gates of the strong stage 1, so identical weak stages leave the edges uneven.
     - low
     - Stage 5 has its own size (6/1.5 and 0.6/1.5 um), and stages 3 and 4 are identical in the schematic and in the layout.
     - ``edge_spread`` row; ``ring_edge_spread`` row of the ring's own configuration
