Design review
=============

The plan was reviewed before circuit design by reading it against the requirements, looking for cases that fail in normal operation, at limits, at mode changes and against the budgets. A second reading added the cases S1 to S3. Each row gives the failing case, its severity, the fix taken and the test or run that covers it. A row is marked open where its test is not built yet.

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
     - The mirror ratio places f0 between keep-out bands of k 9 fF + 20 kHz around each multiple of 550 kHz. In the sign-off run of the README (schematic) f0 at tt is 14.60 MHz, between the bands at 14.30 and 14.85 MHz. At fast it is 20.40 MHz, inside the band at 20.35 MHz, which stays open.
     - ``sqnr`` row (open, the model is not built)
   * - R2
     - The capsule stage carries most of the delay, so the five rising edges fall in pairs and, by the plan's estimate, a 16-frame count can err by up to 2.25 counts from quantization alone.
     - high
     - The function rows hold the magnitude of the mean error a frame over the last 16 frames to 0.5 count, with the ring period taken from the same frames.
     - ``function_typical`` and ``function`` rows, ``whole`` bench
   * - R3
     - The header current read from equation (5) of the reference paper needs a rail above vdda and leaves no headroom for the cascoded header at 1.08 V and -20 C.
     - high
     - The header current is sized from the measured charge per cycle. In the sign-off run of the README (schematic) the ring stages set the rail to 0.665 V at tt and 0.741 V at the slow corner, which leaves 0.34 V across the header at 1.08 V.
     - ``sense`` at slow (prints vring_v, vsd_source_v and vsd_cascode_v), ``f0`` and ``k`` rows
   * - R4
     - A model fitted at rest and at plus and minus 9 fF and compared with the same points tests nothing, and vring moves with Cm.
     - medium
     - The model fits 1/f against Cm at 0.6, 0.8 and 1.0 pF and compares its slope with its own plus and minus 9 fF runs.
     - ``model_agreement`` row (open)
   * - R5
     - One start-up for each capsule value takes CI past 30 minutes.
     - medium
     - One start-up a run, with the capsule stepped by switched bench capacitors in the same transient.
     - ``sense`` and ``grounded`` benches, CI time in the README
   * - R6
     - ``pre`` from a two-flop synchroniser misses an en low time shorter than one frame, and a stopped frame clock or held reset leaves it high.
     - medium
     - A low en or rst_n asynchronously clears the synchroniser, ``pre`` is gated by both, and the pre-charge drives towards a target.
     - logic testbench (short en low time, en near a frame edge, stopped frame clock, held reset); mode-change run on transistors (open)
   * - R7
     - If power-down opens the iref path, the bench reference charges the pin above vdda.
     - medium
     - The power-down switch shunts iref to vss, and the bench reference has its own supply.
     - ``ipd`` row at fast (prints iref_v)
   * - R8
     - The A-weighted budget named only header flicker, while quantization takes 50 to 75% of the allowed noise by the plan's budget.
     - medium
     - The noise budget counts quantization, ring devices and header flicker together. Header flicker is reduced by a 240 um2 source device.
     - ``snr_a`` stretch row (open)
   * - R9
     - The capsule drives ph2 beyond the rails, so the ph2 restorer sees its input below vss and above vring.
     - medium
     - The restorer's first stage runs on vring. Its unit bench ``bench/restore.sp`` drives it from -0.6 V to vring + 0.6 V, and is not part of the sign-off configuration or CI. The sense bench prints the extremes of ph1 and ph2.
     - ``sense`` extremes, ``bench/restore.sp``, design notes
   * - S1
     - f0 moves continuously with process, supply and temperature and crosses keep-out bands between the sign-off corners, so a part between them can miss 50 dB while the ``sqnr`` row passes.
     - high
     - The model's ``sqnr_db`` must be the minimum over an f0 scan of at least 2.75 MHz at each corner. A frame-synchronous dither of the header current is the candidate fix if that scan fails.
     - ``sqnr`` row (open, rule recorded in the pending list)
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
