Design review
=============

The plan was reviewed before circuit design by reading it against the requirements, looking for cases that fail in normal operation, at limits, at mode changes and against the budgets. A second reading added the cases S1 to S3, and the reading of the first transistor circuit added R10 to R16. The third review, of the landed first edition with side runs on copies of the tree and of the second edition's plan, added R17 to R33. The review of the decimator's plan added R34 to R38, and the review of the landed both-edge circuit and of the noise plan added R39 to R46. Each row gives the failing case, its severity, the fix taken and the test or run that covers it. A row is marked open where its fix or test is not built yet, and it says what is missing.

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
     - The ring is sized so that each of the ten transitions of a cycle, rising and falling, takes a tenth of the period between successive phase crossings at vring/2, because both edges of every phase are counted. The capsule stages are strong, and the weak stages 3 to 5 have long NMOS devices. The NMOS devices of the capsule stages are long as well (0.94 um in stage 1 and 1.8 um in stage 2), so the split between the fall of ph1 and the rise of ph2 tracks over the corners. Every ring device is 0.2 um long or more (design notes, Ten equal transitions and the capsule pair).
     - ``edge_spread`` (five rising edges, 0.03 cycle) and ``edge_spread_ten`` (ten edges, 0.02 cycle) on ``sense`` at every corner, and ``edge_spread_mismatch`` and ``edge_spread_ten_mismatch`` over 20 samples at tt. ``edge_order``, ``sqnr`` and ``sqnr_any_f0`` (50 dB) and ``sqnr_any_f0_target`` (53 dB) on ``model``, and ``sqnr_any_f0_mismatch`` (53 dB, 20 samples) from the ``sense`` post script, all with both edges counted. The ring is sized on the restored edges, because the restorer's delay grows with the transition time of its input (design notes, Ten equal transitions and the capsule pair).
   * - R11
     - The restorer's power-down pull-up ``xpk`` conducted with ``xpsa`` into node ``a`` while the ring ran, a static current of 284 nA at tt and 389 nA at fast with the input high.
     - low
     - The pull-up is replaced by a weak NMOS latch that holds the last level in power-down and adds no static path while the ring runs.
     - ``restore`` bench at every corner, project row ``restore_static``
   * - R12
     - Threshold mismatch of the weak stages moves the edges, and the mismatch run judged only k.
     - high
     - The weak devices have 0.42 to 3.3 um2 of gate each, and the five-edge and ten-edge spreads are held in every one of the 20 mismatch samples.
     - ``edge_spread_mismatch``, ``edge_spread_ten_mismatch`` and ``sqnr_any_f0_mismatch`` project rows (20 samples at tt)
   * - R13
     - With equal delays only the capsule stages' share of the half period scales with Cm, so k falls below the charge-balance figure by 1 - w/m.
     - medium
     - The ``model`` bench measures alpha, C0, w and m from its ring run at every corner and prints them with the charge-balance k, which includes 1 - w/m and which ``model_agreement`` now judges (R25). The ring was sized with k / f0 at fast held to 0.60 kHz/fF per MHz or more, which a k of 14 kHz/fF at an f0 of 23.5 MHz needs (design notes, Ten equal transitions and the capsule pair).
     - ``k`` row at every corner and ``k_mismatch`` over 20 samples at tt. ``model_agreement`` (``model``).
   * - R14
     - A larger decap gives a rail time constant of 90 to 180 ns, so a capsule step held 1 to 1.75 us is under-read.
     - medium
     - The rail time constant is 120 to 145 ns with 36 pF, and each state of ``sense`` is held 0.9 us, about six time constants, before it is measured.
     - ``sense_settled`` row; ``model_agreement`` (``model``)
   * - R15
     - The budget rows did not fit together (12 MHz at slow caps k near 12.6 kHz/fF, 60 uA gives 44 MHz at fast).
     - medium
     - A single header ratio of 11.2, set by the diode of the bias mirror, serves every corner. The ring was sized with the rail at slow held to 0.715 V or less for the header's headroom, and with the k / f0 bound of R13. Every ring device is 0.2 um long or more. The capsule share is printed by the ``model`` bench and not judged. The f0 window of the second edition is given in R17 and R33.
     - ``f0`` and ``k`` rows at every corner. ``rest_f0_mismatch`` of ``make mismatch`` (20 samples at slow and at fast, met on commit 3e21e57, R27).
   * - R16
     - Stage 5 drives the gates of the strong stage 1, so identical weak stages leave the edges uneven.
     - low
     - Each weak stage is sized for its load and its two transitions. Stage 5 (4.645/0.7 um PMOS, 0.47/0.9 um NMOS) drives the 14.7 um2 of gate of stage 1. Stages 3 (0.925/0.66 and 0.33/2.94 um) and 4 (1.51/0.8 and 0.3/2.57 um) are no longer identical, because every transition is set to a tenth of the period.
     - ``edge_spread`` and ``edge_spread_ten`` rows on ``sense`` (R10). ``ring_edge_spread`` (0.03 cycle) and ``ring_edge_spread_ten`` (0.02 cycle) of the ring's own configuration, on the extracted ring at every corner.
   * - R17
     - f0 sits at the 30 MHz limit in the first edition (commit 42adeaf, header ratio 12, rising edges alone): 29.15 MHz at fast, 29.43 MHz at fast and cold, 29.35 MHz in the worst of three fast mismatch samples and 30.02 MHz at fast with iref 5% high (``sense`` runs, extracted).
     - high
     - Both edges are counted by default, so k and f0 can come down. The ring is resized for ten equal transitions and the header ratio lowered from 12 to 11.2, aiming at 22 to 25 MHz at fast and at least 18 MHz at slow.
     - ``f0`` row (at most 30 MHz) at every corner. ``rest_f0_mismatch`` of ``make mismatch`` (18 to 27 MHz, 20 samples at slow and at fast, met on commit 3e21e57). ``f0_window`` (18 to 25 MHz, project) at every corner. ``make crossings`` with iref 5% high at fast, iref 5% low at slow and fast and cold, recorded in the design notes (Corner crossings). Open. Fast and cold runs at 25.05 MHz, above the window (pending list).
   * - R18
     - With rising edges alone the least SQNR over the f0 scan is 50.9 dB at fast in the first edition (``model``) and 51.9 to 52.5 dB in a separate counter model, because rising edges alone need k of about 17 kHz/fF or more (design notes, Dips of the first-order counter).
     - high
     - Both edges of every phase are counted by default (``both`` high), which gives ten levels a ring cycle. The SQNR over the scan is held to 53 dB at every corner and in every mismatch sample.
     - ``sqnr_any_f0_target`` (``model``, 53 dB, every corner) and ``sqnr_any_f0_mismatch`` (``sense`` post script, 53 dB, 20 samples at tt), both in the default mode. The ``model`` bench prints the figures of rising edges alone as well (``sqnr_rising_db`` and ``sqnr_any_f0_rising_db``), and they are not judged.
   * - R19
     - The A-weighted SNR of the first edition is 34 dBA. A quasi-static estimate at tt puts 72% of the flicker in the PMOS diode of the bias (20 um2), with the NMOS mirror, the header and the stage-5 PMOS next.
     - high (stretch row)
     - Gate area and degeneration in the bias and the header, weak-device area in the ring inside the k / f0 window, and a budget split as in the plan's noise section.
     - ``snr_a`` stretch row with its parts printed by ``model``. Open. The quieter bias and header are not built.
   * - R20
     - The ring's half-rail ``.noise`` holds every inverter at its trip point, so its estimate follows the crowbar current and spreads 20 dB over the corners, where the quasi-static estimate spreads 2.7 dB.
     - medium
     - Ring flicker is to be computed from the gate-offset sensitivity of each device times its gate-referred density.
     - Open. The ``model`` bench still estimates the ring's noise from ``.noise`` with every phase held at half the rail, and the datasheet's noise table comes from that estimate.
   * - R21
     - 10 mV on vdda moves f0 as much as 1.43 fF of capsule at tt in the first edition, 16 dB below the 9 fF signal.
     - medium
     - Supply rejection is to reach 0.3 fF per 10 mV, and a pseudo-ring is to reject the rest later.
     - Open. The fix is not built, no bench steps vdda, and no row judges the shift of f0 with the supply.
   * - R22
     - en and pre are vddd levels on vdda gates. With vddd at 1.08 V under vdda at 1.32 V the power-down pull-ups on vbp and vbc see 0.24 V of drive, and no corner sets the supplies apart.
     - medium
     - en and pre are to be shifted to vdda levels in the pdn cell.
     - Open. The pdn cell takes en and pre without a level shifter, every bench drives them at the vdda level, and no corner sets vdda and vddd apart.
   * - R23
     - At the first power-up with en low the restorer latches have no state. The whole bench's operating point of the first edition shows them at mid-rail, drawing 24.5 uA from vdda. The power-down bench reads its current only after a run.
     - medium
     - A defined power-up state for the restorers, and the power-down current read from the supply ramp on.
     - ``ipd`` at fast and ``pd_rail`` on the ``powerdown`` bench, read 3 to 5 us after en falls from a running ring. Open. The restorer has no power-up state, and no bench ramps the supply.
   * - R24
     - The start-up hold (1/0.13 um) holds ph3 low against xp3, which had grown to 6.2/0.75 um in the first edition, and the ring-alone bench tested the hold with an ideal switch.
     - low
     - The ring-alone bench now holds ph3 with the hold devices of the pdn cell (1/0.13 um, driven by the inverted en and by pre). xp3 is 0.925/0.66 um in the present ring.
     - ``ring_start_hold`` of the ring's own configuration (ph3 at 0.1 V or less during the pre-charge, extracted ring, every corner). ``settle`` and ``function`` rows of the ``whole`` bench at every corner.
   * - R25
     - ``model_agreement`` compared a 1/f fit of transistor windows with transistor steps of the same run, while the charge-balance k, the model's equation, was printed but not judged (3.2% off at fast in the first edition).
     - medium
     - The row judges the charge-balance k, with 1 - w/m, against the +9 and -9 fF steps of the model's ring run.
     - ``model_agreement`` (``model``, 10%, every corner).
   * - R26
     - Rows R10, R13, R15 and R16 of this table described the ring before stage 2 went to 0.25 um and the header ratio to 12, and the ring's own edge row ran at 50 uA against the 62 uA drawn and at 0.05 cycle against the project's 0.03.
     - low
     - The four rows are rewritten to the present netlist. The ``ring_alone`` bench runs the extracted ring on 60 uA, near the rail current of the header at tt, with 5 fF a phase for the restorer inputs, and the ring's rows take the project's limits.
     - R10, R13, R15 and R16 of this table. ``ring_edge_spread`` (0.03 cycle) and ``ring_edge_spread_ten`` (0.02 cycle) of the ring's own configuration.
   * - R27
     - Mismatch ran only at tt, where the margins are widest, and a slow mismatch run lost sample 18 to a time step too small at iref, which was not traced.
     - medium
     - ``make mismatch`` runs the ``rest`` bench over 20 samples at slow and at fast, judged by ``rest_f0_mismatch``, ``rest_edge_spread_mismatch`` and ``rest_edge_spread_ten_mismatch``, and its figures are recorded in the design notes (Mismatch at slow and fast). The stop at iref was traced to an integration failure of the gear method, which recurred once without mismatch, and a recurrence fails the run (design notes, Time step too small at node iref).
     - ``make mismatch``, run on commit 3e21e57 and recorded in the design notes (Mismatch at slow and fast). Open. Slow sample 8 gives a ten-edge spread of 0.0206 cycle against 0.02 (pending list).
   * - R28
     - CI took 3604 s on 8 cores for the first edition, twice its aim, and would overrun CI's two hours on a machine with two cores.
     - medium
     - The ``model`` bench runs once a corner, because the mismatch scan of the SQNR comes from the ``sense`` post script. The crossings, mode changes and slow and fast mismatch are make targets outside CI whose figures are recorded in the design notes. The decks were timed and their windows shortened (design notes, Bench time).
     - CI time in the README, and R41.
   * - R29
     - A vbp held on its capacitor between wake-ups loses the 78 uV that 0.05% of f0 allows within half a microsecond, because the header's gate leaks 0.11 to 0.73 nA (slow to fast).
     - high
     - No vbp is held between wake-ups, because the pdn cell pulls vbp and vbc to vdda in power-down. The bias chain is to be made quiet while it runs.
     - Open. The quiet bias chain is not built, and the design notes (Noise budget) still give the estimate for the ring of commit 348a043.
   * - R30
     - The ring's noise part of 57 dB needs 17 to 22 times the weak stages' gate area, which adds 1.4 to 1.8 pF to C0 and pushes k / f0 at fast down to 0.44 to 0.48.
     - medium
     - The ring's part is to be 53.5 dB from about 95 um2 of added gate, with the budget split again.
     - Open. No gate area is added to the ring for noise, and the budget is not split again.
   * - R31
     - Quasi-static noise as 36 transients a corner and 40 mismatch runs of the ``rest`` bench would add about 20 minutes to CI.
     - medium
     - Quasi-static noise is to run as one transient a corner with the device offsets stepped in turn. The slow and fast mismatch runs are the recorded make target ``make mismatch``, outside CI.
     - ``make mismatch`` for the mismatch runs. Open for the noise, because the noise transient is not built.
   * - R32
     - Changing ``both`` while the ring runs gives up to three frames of partial counts flagged valid (45 against 91 counts at 25 MHz, a hundred times the signal).
     - medium
     - ``both`` passes a two-flop synchroniser and takes effect at one frame edge. A change clears ``frame_valid`` and restarts the settling count, so ``frame_valid`` returns on the 16th frame clock edge after the change.
     - ``logic_bench`` row. The logic testbench changes ``both`` 1 ps before and 1 ps after a frame edge and halfway between two, holds it high for a single frame, changes it while en is low with the frame clock running and stopped, and raises it 50 ps from en. It fails a ``frame_valid`` that is high from the third to the 15th frame edge after a change, and it compares every valid count with its reference in the mode it was counted in. The ``both_falls_running`` and ``both_rises_running`` variants of ``make mode-change`` are defined, and their figures are not yet recorded.
   * - R33
     - A floor of 15 MHz at slow gives k of 12.8 kHz/fF with ten equal transitions (k / f0 of 0.80), below the target of 14.
     - low
     - f0 is to be at least 18 MHz at slow with iref 5% low, and 22 to 25 MHz at fast. The header ratio of 11.2 is chosen for this window.
     - ``f0_window`` (18 to 25 MHz) and ``k_target`` (14 kHz/fF), project rows at every corner. ``rest_f0_mismatch`` of ``make mismatch`` (18 to 27 MHz, 20 samples at slow and at fast, met). The ``slow_iref_low`` crossing of ``make crossings`` (19.69 MHz). Open. Fast at 1.08 V gives k of 13.96 kHz/fF (pending list).
   * - R34
     - Speech labels taken block by block from the phrase energy call the 200 ms hangover after each phrase a false flag, so 1.5 s phrases with 1 s gaps give 20% false flags from a perfect detector, against 5%.
     - high
     - Labels are to bridge gaps shorter than the hangover and count the hangover after each labelled block as speech, and each stream is to hold at least as much non-speech as speech.
     - Open. The speech flag ``voice``, its detector and its labelled streams are not built (pending list).
   * - R35
     - With every register on clk_frame, about 1500 flops at 35 fJ a clock would draw some 145 uW, more than the analog front end.
     - high
     - Only the CIC integrators, the sample-phase counter and pcm_valid (84 flops) are clocked on every frame clock edge. The combs and half-band history, the multiplier's accumulator, the compensator history and the output registers run on four gated clocks (``sukcco_clock_gate``, mapped to the kit's latch clock gate in the flow), clocked 4, 25, 2 and 1 times a sample.
     - ``decimator_power`` (``flow``, 40 uW). Open. With the read selects, the product and the comb inputs held still between uses, the decimator draws 51.65 uW, most of it in the 25-bit CIC integrators at the frame rate (pending list).
   * - R36
     - A third-order CIC by 86 leaves its first alias band 36 dB down, and over an f0 scan the SQNR through it moves by up to 0.7 dB from the ideal filter, because the quantizer's error is tonal.
     - medium
     - CIC by 43 to 63.95 kHz, an 11-tap half-band by 2 and a 34-tap compensating FIR by 2 to 15.988 kHz, 25-bit wrapping CIC registers. The reference gives 55.7 dB of alias rejection into 0 to 6.8 kHz and 0.39 dB of passband ripple from 100 Hz to 6.8 kHz.
     - ``sqnr_pcm`` (``model``, 0.5 dB, every corner) and the printed ``sqnr_pcm_scan_error_db`` over a scan of 11 placements of f0 in 250 kHz steps. ``test_everything_that_folds_into_the_band_is_50_db_down`` and ``test_passband_is_flat_within_half_a_decibel`` of the reference.
   * - R37
     - With every clear synchronous to clk_frame, a frame clock stopped in power-down leaves pcm_valid high for the whole off time.
     - medium
     - A low en clears pcm_valid asynchronously. A low frame_valid clears the integrators and the sample phase, and pcm_valid returns only when the filters hold valid frames alone.
     - ``decimator_bench`` row. The case with en low and the frame clock stopped, and the restart, reset and mode-change cases, compare every pcm and pcm_valid bit with the reference.
   * - R38
     - A first-order DC blocker is 1 to 7 dB down at 20 Hz, so a passband from 0 Hz fails by construction, and with its state at the pcm LSB any offset under 256 LSB sticks.
     - low
     - The passband is 100 Hz to 6.8 kHz. The blocker's state carries 8 fraction bits below the pcm LSB, its corner is 19.8 Hz, it starts from the first valid sample, and the output is rounded and saturated once.
     - ``test_dc_step_leaves_no_offset``, ``test_level_input_gives_zero_from_the_first_sample`` and ``test_overload_saturates_without_wrapping`` of the reference.
   * - R39
     - The quasi-static ring noise as first run (reltol 1e-5, 0.1 ns step, both signs of 1 mV, fourteen devices) costs 75 minutes of processor time a corner.
     - high
     - The CI form is to cost about 1.3 ``sense`` runs a corner, with the full run as a recorded make target.
     - Open. The quasi-static ring noise is not built, and the model still prints the half-rail ``.noise`` estimate (pending list).
   * - R40
     - The missed stretch rows ``snr_a`` and ``restore_capsule`` were printed by signoff but absent from ``signoff/pending``.
     - low
     - Each missed stretch row has a pending row with its figure.
     - ``signoff/pending``, ``stretch_snr_a`` and ``stretch_restore_capsule``.
   * - R41
     - CI took 280 minutes of processor time on 8 cores, so a two-core machine would need about 140 minutes against CI's 120.
     - high
     - Shorter windows and holds with f0 and k taken from every restored edge, a truncation and relative tolerance in ``whole`` that its figures allow, the two ``grounded`` copies in separate runs, shorter restorer windows, and the ``sns_mb_on_ph3`` fault aimed at one typical ``sense`` run. No row or sample was dropped (design notes, Bench time).
     - ``time .ci/run`` in the README.
   * - R42
     - The mirror's white noise at 5 uA in the diode branch leaves 48.0 to 48.8 dB and the NMOS pair that feeds the diode 39 dB, against the bias's part of 60 dB.
     - high (stretch row)
     - A larger branch current, stronger inversion and NMOS degeneration, inside the 150 uA row.
     - Open. The bias is unchanged (pending list).
   * - R43
     - A rotated mirror stepping every four frames folds the units' flicker into the band, and its 48-frame cycle folds to 6.66 kHz behind the CIC by 43.
     - high
     - One step a frame, every rotation harmonic checked against the decimator's rates.
     - Open. No rotated mirror is built.
   * - R44
     - A switch in series with each rotated header unit costs about 25 mV of the 30 mV saturation margin at slow.
     - medium
     - Each unit is to have its own cascodes, whose gates the rotation switches.
     - Open. No rotated mirror is built.
   * - R45
     - The quasi-static noise run of ten devices at three corners would add 33 to 54 minutes to a budget that the ``sense`` runs and ``whole`` already nearly spend.
     - medium
     - Six weak-stage devices, one sign, about 1.3 ``sense`` runs a corner, and the full run as a make target.
     - Open. The quasi-static noise run is not built.
   * - R46
     - ``.noise`` at a DC point cannot show a rotated mirror's folded noise, and one sign at reltol 1e-4 may err by about 10% on the slope with nothing to show it.
     - medium
     - Rotation's noise from one unit's ``.noise`` moved to the rotation's harmonics, and each quasi-static run prints the frequency change of a window repeated without an offset as its floor.
     - Open. Neither is built.
