Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working from the requirements and the plan alone, by reading and hand
calculation. A second review of the plan added cases C1 to C3. The first whole
channel was then reviewed from its netlists, decks and waveforms, with reruns
of short benches at single corners, which gave F1 to F12, and the revised plan
was reviewed once more (G1 to G4). The drawn core and the corner runs were
reviewed from a clean clone's CI run, the netlists, decks and run logs, with
reruns of three figures, which gave H1 to H11. The plan for drawing the bank
and the bias, and for the gain modes, was reviewed from the plan and the
netlists and decks, which gave J1 to J11 (those that bear on the drawn
blocks are listed here). The table keeps
each finding that held for the plan, the fix in the design, and the run or test
that covers it. A run named here is a ``signoff sim`` run of the bench behind
the production trim procedure, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A CDS reference taken with RAMP at the top misses the bootstrap of M1's
       gate-source capacitance at the trips, about 7 % of the step with a wide M1.
     - M1 is narrow (0.3/1) and FD carries a 14 x 14 um cap_cmim, so C_gs1/C_FD
       is about 0.001. The step at the trips and the step at rest are both
       printed, and their ratio as gain_ratio. See C1 for the reference the row
       now uses.
     - channel bench: cds_error_lsb, cds_trip_error_lsb and gain_ratio at every
       corner and at trim codes 0 and 31.
   * - R2
     - serious
     - OUT1's swing couples onto floating FD through C_gd1, so the trip can lie
       beyond the half-window from the level FD has at rest.
     - OUT1 couples to FD through about 0.35 fF, 0.001 of C_FD (model bench).
       The signal window is placed on the trip that a locate pass finds, and a
       trip outside codes 8 to 120 fails the run.
     - channel bench: reset_code and signal_code at every corner.
   * - R3
     - serious
     - With the K device's bulk on the substrate the resistor holds U_T ln K,
       so 280 kohm gives 192 nA and the trim cannot reach 250 nA at ss_cold.
     - R at code 16 is 294 kohm with a cascode pair that holds M2's V_DS at M1's.
       Codes 0 and 31 bracket 250 nA with six codes to spare at both resistor
       corners.
     - tail bench prints trim_code at every corner; trim-range scratch runs at
       tt, ss_cold and ff_hot, codes 0 to 31.
   * - R4
     - serious
     - A noise bench that holds FD misses the C_gd1 loop, and integrating to
       1/(4 t_d) is a factor of the square root of 2 below the ramp-driven
       integrator's bandwidth.
     - FD floats at every frequency of the estimate (held at DC through a 1 GH
       inductor, see the failure notes), and tau = t_d/2.
     - noise bench at every corner at 70 C and 27 C. The seeded transient-noise
       run of the channel has not been run.
   * - R5
     - serious
     - With the other 399 pixels as capacitance only, the shared VSS drop and the
       kicks on VBN_SS are missing.
     - A column-equivalent pixel core at m = 399 and the loads of 399 latch banks
       share every line with the measured pixel, which sits at the far end of
       the column's wires (see H5). VBN_SS is decoupled in each pixel.
     - channel and tail benches.
   * - R6
     - serious
     - If the ramp step cannot lift OUT1 to the second stage's switching point,
       OUT2 never resets and the reset bank keeps the previous word.
     - A C_FD of about 295 fF and a narrow M1 leave OUT1 free to swing. The second
       stage's PMOS has the W/L of the mirror's diode, so it switches where the
       mirror node sits (see F1).
     - channel bench reset_code at every corner. Both banks hold the previous
       frame's word (binary 682) before every conversion of the channel bench.
   * - R7
     - serious
     - A PMOS or transmission-gate switch leaks into FD at ff_hot, and a minimum
       NMOS has too little drive at ss_cold.
     - NMOS switch 0.3/1 without a dummy, sized from its on-resistance at
       ss_cold (44 Mohm with its source at 0.80 V) and its leakage.
     - az_loop bench at every corner; scratch on-resistance and leakage runs.
   * - R8
     - serious
     - Faults on a channel row would rerun the longest bench at every corner.
     - The planted circuit fault aims at the tail_current row.
     - the fault phase of ``signoff run``; CI reports its time.
   * - R9
     - serious
     - The reset trip can land in the first codes of its window at ff_hot.
     - The window top is a bench setting (V_AZ + 32 mV), with V_AZ at 0.76 V.
     - channel bench reset_code at every corner.
   * - R10
     - serious
     - Distribution diodes at ff 70 C run at 1.4 to 2.2 U_T, so the leaves run
       above ratio.
     - Diodes and leaves are 1/10 units. Their V_GS at ff_hot is still below
       4 U_T + 20 mV (0.126 V for VBN_TAIL), so this fix is only partly made.
       The tail current holds 21.4 to 29.1 nA over 0 to 70 C at every corner.
     - tail bench at every corner at 0, 27 and 70 C.
   * - R11
     - minor
     - 399 unselected read ports discharge a pre-charged line within 1.3 to 3 us
       at ff_hot.
     - The read-out samples the lines on the first clock edge after RSEL
       rises, 463 ns after pre-charge is released, and the channel bench
       senses them at that edge.
     - latch_pattern bench at every corner, with 399 ports holding the leakier
       stored 1.
   * - R12
     - minor
     - A bank whose OUT2 is already high when WEN rises keeps the previous word.
     - The bank loads the bus once on WEN's rising edge.
     - latch_pattern bench, load-on-rise and close-on-fall paths; the
       under_range and over_range rows of the channel bench at tt.
   * - R13
     - minor
     - fs_hot, not ss_cold, limits the top of the swing at low supply.
     - V_AZ is 0.76 V, and the second stage switches where the mirror node
       sits (see F1).
     - project row headroom_fs_hot at V_AZ 0.76 and 0.80 V.
   * - R14
     - minor
     - OUT2 can rest near mid-rail through auto-zero, so the trip buffer draws
       crowbar current.
     - The trip buffer is switched off while both WEN are low, and a long PMOS
       stack limits it otherwise (12.4 nA at ss_cold with OUT2 at mid-rail).
     - channel bench pixel_power at tt; scratch trip-buffer run at ss_cold.
   * - R15
     - minor
     - A code-16 nominal and a symmetric 20 % range cannot both hold, because
       the current goes as 1/R.
     - Code 16 nominal, range -16 % to +22 %, steps 1.0 % to 1.5 % (the first
       step is 0.98 %).
     - trim procedure tests with known readings.
   * - C1
     - serious
     - A reference sampled on FD at the two trips contains every FD droop and
       every change of C_FD between them, so the error reads about zero whatever
       the leakage.
     - The CDS error is taken against the FD step across the transfer pulse,
       sampled with RAMP at the top, at a gain of 1 (see K1). The error against
       the step at the trips is still printed as cds_trip_error_lsb.
     - channel bench at every corner and at trim codes 0 and 31.
   * - C2
     - serious
     - A bench that jumps RAMP to the signal window holds FD for 40 us, while a
       real 270 mV conversion holds it for about 165 us.
     - Before each signal window the bench holds FD with RAMP at the top and the
       bus still for the skipped codes times 231.5 ns. FD leakage was cut to at
       most 5.9 mV/ms at ff_hot (see the failure notes).
     - channel bench at 270 mV at every corner. The model bench takes FD's
       leakage and the hold from the sequencer's schedule among its inputs
       (droop at 270 mV 0.005 to 0.87 LSB, above the channel bench's 0.48 LSB
       at ff_hot).
   * - C3
     - serious
     - With no rule for WEN falling, a sequencer can hold WEN_RST until WEN_SIG
       rises, and the reset word is overwritten when OUT2 falls.
     - Each WEN falls during its window's last count, before RAMP returns or the
       bus changes. The channel bench drives WEN that way.
     - The sequencer drops each WEN during its window's last count, with the
       counter stopped on that count, and the channel bench takes WEN, AZ, TG
       and RSEL from the sequencer's own Icarus run, so the channel meets this
       case with the real sequencer. The logic bench checks the rule every
       conversion, and the planted fault that holds WEN_RST until WEN_SIG rises
       fails logic_failures.
   * - F1
     - serious
     - At fs_hot the 0.3/10 second-stage PMOS switched only with OUT1 near
       0.61 V while the tail node sat at 0.57 V, so M1 went into triode at the
       reset trip (headroom -41.5 mV) and the CDS error reached 5.1 LSB.
     - MP has the W/L of the mirror's diode M3 (0.3/1.2 against 0.5/2), so OUT1
       switches the second stage where the mirror node sits and M1 keeps M2's
       headroom (16.4 mV at fs_hot and V_AZ 0.80 V, 144.3 mV at ss_cold).
     - headroom row at ss_cold; project row headroom_fs_hot at V_AZ 0.76 and
       0.80 V; cds_error at fs_hot.
   * - F2
     - serious
     - C_FD of 150 fF gives about 1 uV/e-, far below a bare pixel FD.
     - C_FD is 14 x 14 um, about 295 fF and 0.52 uV/e-. The droop at ff_hot
       would allow about 70 fF and the auto-zero loop about 54 fF, but the tail
       node pulls FD through M1's gate between rest and trip by a share of the
       step that falls as 1/C_FD (see K1). The conversion gain is stated in the
       README.
     - channel bench prints fd_droop_lsb and conversion_gain_uv_e at every
       corner; cds_error_tt at 270 mV.
   * - F3
     - serious
     - The uncascoded 1/10 tail leaf lost about 0.5 % per 10 mV of tail node,
       so the tail ran 24.2 nA at FD = V_AZ and 21.6 nA 300 mV lower.
     - Each tail is a 4/1 device over the 1/10 leaf, both gated by VBN_TAIL,
       and the distribution's diodes are the same stack, so no new bias line
       is needed. The IMON pad copy sits under 20 diode-connected copies of
       M1, which hold it where the tails sit with FD at mid-swing.
     - tail bench reports the tail farthest from 25 nA over FD = V_AZ and
       V_AZ - 300 mV, at every corner and at 0, 27 and 70 C; noise bench
       prints t_d at both levels.
   * - F4
     - serious
     - OUT2 jumped to 0.166 V when WEN_SIG rose at fs_hot, against a trip
       buffer that switched near 0.21 V.
     - The trip buffer is a 0.15/0.5 PMOS input over a sink of two 0.3/10
       leaves on VBN_SS, so it switches 0.18 to 0.35 V below VDD (see H4). It is the
       bank's only gate on OUT2.
     - channel bench prints wen_kick_margin_mv (project row wen_kick_margin at
       every corner); latch_pattern prints kick_margin_mv.
   * - F5
     - serious
     - WEN rose half a clock before the counter loaded the window's first
       count, so the under-range row passed only because the counter reset to
       the reset window's first code.
     - The first count is loaded one clock before WEN rises. Before the reset
       window both banks store a previous word (binary 682), and the bus holds
       it until the reset window's first count is loaded.
     - under_range and over_range rows (channel bench), the signal window
       placed at code 100 so its last count is 227.
   * - F6
     - serious
     - EN dropped out for 30 to 40 ns after every WEN rise, because the trip
       buffer's idle output came up late.
     - With both WEN low the buffer's input node is held high, so it reads
       not tripped as soon as a WEN rises.
     - latch_pattern puts a bus edge 20 ns after each WEN rise and counts
       enable dips as errors, at every corner.
   * - F7
     - serious
     - The noise bench loaded OUT2 with 1 fF where the bank added 33 to 37 fF.
     - The new bank loads OUT2 with 0.6 to 0.9 fF, and the noise, headroom and
       az_loop benches carry the bank with WEN high.
     - noise, headroom and az_loop rows.
   * - F8
     - moderate
     - The trip buffer conducted 76 to 255 nA while OUT2 crossed its
       threshold, with the whole column tripping together.
     - The sink limits the buffer to 1.6 to 5.8 nA before the trip, and no
       current flows after it. The column-equivalent pixel carries 399 trip
       buffers on its own OUT2.
     - channel bench pixel_power; latch bank currents at every corner from a
       scratch run.
   * - F9
     - moderate
     - ngspice lowercases d_cosim's arguments, so a checkout under a path with
       capitals lost the counter and the run went on with a dead bus.
     - The channel bench no longer co-simulates. It runs the compiled
       sequencer and counter in its run folder before ngspice starts, and
       fails on a schedule with a missing or garbled line (see H7).
     - schedule tests; channel bench.
   * - F10
     - moderate
     - One channel run cost 700 to 1,580 CPU seconds, and CI 55 minutes.
     - The trim reads a deck of the bias alone, only the measured vectors are
       saved, and the bus and controls are replayed as PWL sources (see H7).
     - CI time recorded at each landing.
   * - F11
     - minor
     - The noise estimate was taken only with FD at the reset level.
     - The noise bench runs at the reset level and 300 mV below and reports
       the larger.
     - noise rows.
   * - F12
     - minor
     - Review row R12 disagreed with the README, the comparator's AZB pin was
       unconnected, and latch_pattern drove OUT2 with a linear ramp.
     - AZB is dropped. latch_pattern drives OUT2 from a PMOS with a PWL gate
       into a 34 fF cap_cmim over a 1/10 sink, like the second stage.
     - latch_pattern at every corner.
   * - G1
     - serious
     - With 55 fF on FD and a minimum switch the auto-zero loop kept 26 to 36
       degrees at ss_cold with V_AZ 0.80 V.
     - C_FD is about 295 fF (see F2).
     - project row az_stability_offset at ss_cold with FD 30 mV above V_AZ.
   * - G2
     - serious
     - A static buffer switching near VDD/2 draws 55 to 123 nA there.
     - The biased PMOS input of F4 switches near VDD - 0.3 V, so its threshold
       clears the kick by about 0.6 V and its crowbar is the sink's few nA.
     - wen_kick_margin at every corner; pixel_power.
   * - G3
     - moderate
     - With RAMP at the top until WEN_SIG rises, OUT2 is always low at that
       rise, so the signal window cannot be under range.
     - The range cases are the reset window under range and the signal window
       over range, each with the previous word in the bank.
     - under_range and over_range rows.
   * - G4
     - moderate
     - The CPU budget assumed 6 core-minutes a channel run.
     - The budget is the measured time of the CI run (see F10).
     - CI time recorded at each landing.
   * - H1
     - serious
     - The photodiode charge was sized as step x 155 fF, but the pulse delivers
       0.905 of it and FD carries about 166 fF, so the steps at rest were 25.2,
       127.0 and 228.8 mV at tt for rows named 30, 150 and 270 mV, and the hold
       before the signal window was short with them.
     - A locate run measures the step at rest with a nominal charge, the charge
       is scaled to the named level, and the conversion run fails when its own
       step at rest misses the level by more than 1 %.
     - channel bench prints step_target_mv and step_rest_mv at every corner
       and level; schedule and channel tests.
   * - H2
     - serious
     - The stored words were checked only against the window's range, so a
       flipped low bit of a reset word passed.
     - Each bank's closing instant (its EN falling) is converted into the bus
       code from the sequencer's schedule, and the run fails unless the stored
       word is that code or its neighbour.
     - channel bench, range cases included; a test with a flipped bit.
   * - H3
     - serious
     - A reset conversion opened 6 us after auto-zero stores code 0, because
       OUT2 reaches VDD/2 only 2.7 to 3.5 us after the ramp step.
     - The sequencer keeps two minimum intervals: 26 cycles (6.0 us) from the
       ramp step to WEN_RST rising, and 32 cycles (7.4 us) from the reset
       window's end to the transfer. The channel bench runs from the
       sequencer's own schedule.
     - logic bench checks both intervals; channel bench at every corner.
   * - H4
     - serious
     - The kick margin read the trip buffer's threshold as OUT2's level when
       OUT2_LOW fell at a real trip, after the buffer's delay, so it reported
       911 to 1,134 mV.
     - The threshold comes from a slow sweep of OUT2 into the bank with WEN
       high at the run's corner and trim code, and the kick is OUT2's peak from
       each WEN rise to the next bus edge.
     - wen_kick_margin row at every corner.
   * - H5
     - serious
     - The column wires were 2 mm long, from a 5 um pitch, while the drawn core
       alone is 20.5 um tall, so every line's RC and the far-end VSS rise were
       understated.
     - The macro is drawn for a 37.0 um pitch along the column: the 20.48 um
       core and an estimated 16.4 um latch bank below it, at the core's width.
       Every column wire is 14.8 mm. A signal line is 0.5 um Metal2 (2.66 kohm,
       2.96 pF), and each supply an 8 um TopMetal2 strap (20.4 ohm, 1.31 pF),
       on which VSS rises 0.36 mV at the far end at tt.
     - tail, channel and latch_pattern rows (latch_pattern needed
       ``chgtol=1e-16``, see the failure notes).
   * - H6
     - serious
     - The master ran at 212.9 nA at tt while the pad, a copy of ten tails,
       read 251.5 nA, and each VBN_SS sink carried 10.7 nA.
     - The tail mirror is 1.96/4 against the reference's 2/4, because the
       diode's leaf sits 6 mV below the tails' and the pad copy's, the sink
       mirror is 1:1 and the sinks 1:20, and the reference's resistors are
       scaled by 0.838 so code 16 gives 250 nA at tt. There the master is
       250.1 nA, the pad 251.3 nA, the tails 25.17 and 24.62 nA and each sink
       12.51 nA.
     - tail bench prints master_na and sink_na at every corner; startup row.
   * - H7
     - moderate
     - A channel run cost 27 to 35 CPU minutes, most of it in the analog clock,
       bridges and co-simulated counter.
     - Every digital input of a conversion run is a PWL source written from the
       sequencer's and counter's own Icarus run, through a 300 ohm driver with
       1 ns edges. The sequencer reads nothing from the analog side, so the
       replay is exact.
     - each channel run prints cpu_s; CI time recorded.
   * - H8
     - moderate
     - The rest step was sampled while the comparator was still recovering
       from the reset trip, and the channel gain of C1 was left at 1.0.
     - The sequencer leaves 32 cycles (7.4 us) from the ramp's return to the
       transfer. FD is sampled 0.1 us before TG rises and 2 us after it falls,
       both with RAMP at the top, and the run fails when FD drifts more than
       20 uV/us in the microsecond before either sample. No channel gain is
       applied: the error is taken at a gain of 1 (see K1).
     - cds_error rows at every corner and level; fd_settle_uv_us, gain_ratio
       and cds_trip_error_lsb printed beside them.
   * - H9
     - minor
     - The column-equivalent pixel left out the other 399 banks' switching
       current and leakage, and pixel_power left out the skipped codes.
     - Each bus line's two latch inputs in the column-equivalent pixel switch
       a load of 3.27 fF a bank, which draws the charge that one open bank
       draws per count edge at tt (1.96 fC, ``make bank-supply``), and a
       source carries the banks' idle current (0.60 nA a bank at 27 C, 23 nA at
       ff_hot). The model's frame power counts every count of both ramps,
       the skipped codes included (4.3 to 15.8 nW of 43.7 to 113.6 nW).
     - channel rows; ``make bank-supply``; the model bench's frame_power_nw
       and skipped_power_nw.
   * - H10
     - minor
     - t_d moves 260 ns over the swing on the extracted core, against the
       plan's 90 ns.
     - The model's CDS error takes the change of t_d between the two FD
       levels (0.71 to 1.75 LSB at 270 mV over the corners). OUT1 was not
       shortened.
     - noise row prints t_d at both levels; the model bench's
       cds_t_d_error_270_lsb; ``make linearity``.
   * - H11
     - moderate
     - At ff_hot the channel's words depended on the linear solver (KLU stored
       other words), and half the run was the default solver's factorisation.
     - The channel deck keeps the default solver with ``pivrel=0.1``.
     - channel options; ``make channel-reltol``, one run at ff_hot and 270 mV
       with reltol at 1e-5 (see the failure notes, "Step at the trips under a
       tighter reltol").
   * - J3
     - serious
     - A drawn leaf enters the netlist as one flat subcircuit, so the
       column-equivalent pixel's scaled trip buffer, the latch nodesets of the
       command benches and the start-up bench's read of the reference's M1
       would name nothing once the bank and the bias were drawn.
     - The column's 399 trip buffers come from a named copy of the trip
       buffer's schematic (``trip_buffer``). The channel bench writes each
       latch's initial state under the name that the run's netlist has and
       fails when one names no node. The start-up row reads the reference's
       supply current through a sense source in ``spice/bias.spice``. The
       channel benches take the bank extracted, and still take the bias from
       its schematics (``signoff/pending``, drawn_in_channel).
     - the latch_pattern row of ``signoff/latch_bank.toml`` and the start-up
       row of ``signoff/bias_ref.toml`` on the extracted blocks; the channel
       rows; ``tests/test_latch_nodes.py``.
   * - J4
     - serious
     - The gain modes add channel runs of 700 to 870 CPU s each to a CI run
       that already took 49 to 60 minutes.
     - The range cases run as rows of the channel bench, among its runs, the
       block configurations run beside ``signoff/guapix.toml``, and the
       channel deck takes 500 ns steps where nothing switches (about 3 % of a
       run) and the trapezoidal rule (27 % fewer timepoints). The tolerances
       that hold the latches stay (channel run time notes).
     - clean-clone ``.ci/run``; ``ci_time`` in ``signoff/pending`` while it
       exceeds 30 minutes.
   * - J5
     - minor
     - The core's top cell drew no run between its leaves.
     - The core draws OUT1, VDD and VSS and labels its ports; benches take its
       extraction. The placed pixel gives area only.
     - ``signoff/pixel_core.toml``, with a planted missing OUT1 via.
   * - J6
     - serious
     - On a fresh clone ``make channel`` stopped at once, because it depended
       on ``all`` and not on the layout.
     - Every target that simulates a drawn block depends on ``layout``.
     - ``make channel`` on a fresh clone with an empty HOME (README).
   * - J7
     - moderate
     - Each count edge kicked FD by 30 to 45 mV and RAMP by about 17 mV at the
       far end, cause untraced.
     - Traced to the column supply strap's drop under the other banks' bus
       inputs, lumped at the far end. FD follows VSS through its capacitor.
       Ideal straps remove it, and move both words by one code with the same
       CDS code. A real column sees less. The strap is 16 um at the drawn
       pitch, twice the width it had at 37 um.
     - partial and whole copies of the conversion at tt and 150 mV (datasheet,
       "Count-edge kicks"); the stored-word check of every channel run.
   * - J8
     - minor
     - The pixel's power at ff_hot and 270 mV reached 100.1 nW, and the
       datasheet gave only the typical figure.
     - The datasheet gives the pixel's power at every corner beside the
       typical row.
     - channel rows at every corner (pixel_power_nw is printed by every run).
   * - J9
     - moderate
     - The crossings and the seeded transient-noise check last ran before the
       distribution and the column wires were resized.
     - Both were run again with the drawn bias and bank, with every miss
       listed.
     - ``make crossings``; ``make noise-transient`` (``doc/crossings.rst`` and
       the README).
   * - J10
     - minor
     - The failure notes had grown to 557 lines of investigations.
     - Each note is cut to its failure, cause and fix.
     - ``doc/failures.rst``
   * - K1
     - serious
     - A fitted channel gain hid a CDS error growing with the step: 3.33 LSB
       at tt and 300 mV.
     - No gain. C_FD 14 x 14 um, pair 0.3/1, second-stage PMOS 0.3/1.2, OUT1
       spaced.
     - cds_error_tt, cds_error_tt_swing_end.
