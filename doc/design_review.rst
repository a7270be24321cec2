Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working from the requirements and the plan alone, by reading and hand
calculation. A second review of the plan added cases C1 to C3. The table keeps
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
     - M1 is narrow (0.5/2) and FD carries a 150 fF cap_cmim, so C_gs1/C_FD is
       0.006. The step at the trips and the step at rest are both printed, and
       their ratio as gain_ratio. See C1 for the reference the row now uses.
     - channel bench: cds_error_lsb, cds_trip_error_lsb and gain_ratio at every
       corner and at trim codes 0 and 31.
   * - R2
     - serious
     - OUT1's swing couples onto floating FD through C_gd1, so the trip can lie
       beyond the half-window from the level FD has at rest.
     - C_gd1/C_FD is 0.002. The signal window is placed on the trip that a
       locate pass finds, and a trip outside codes 8 to 120 fails the run.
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
       2 mm wires. VBN_SS is decoupled in each pixel.
     - channel and tail benches.
   * - R6
     - serious
     - If the ramp step cannot lift OUT1 to the second stage's switching point,
       OUT2 never resets and the reset bank keeps the previous word.
     - C_FD of 150 fF and a narrow M1 leave OUT1 free to swing. The second stage's
       PMOS is weak (0.3/10) so it switches near V_AZ.
     - channel bench reset_code at every corner. The case with the previous
       frame's word preset in the bank is not run yet.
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
     - The column senses 0.3 us after releasing pre-charge.
     - latch_pattern bench at every corner, with 399 ports holding the leakier
       stored 1.
   * - R12
     - minor
     - A bank whose OUT2 is already high when WEN rises keeps the previous word.
     - The bank loads the bus once on WEN's rising edge.
     - latch_pattern bench, load-on-rise and close-on-fall paths. The channel
       bench's under- and over-range cases are not run yet.
   * - R13
     - minor
     - fs_hot, not ss_cold, limits the top of the swing at low supply.
     - V_AZ is 0.76 V.
     - headroom margin at fs_hot from a scratch run (61 mV). No project row yet.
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
       sampled with RAMP at the top, times one gain constant common to all
       corners, levels and trim codes. The error against the step at the trips
       is still printed as cds_trip_error_lsb.
     - channel bench at every corner and at trim codes 0 and 31.
   * - C2
     - serious
     - A bench that jumps RAMP to the signal window holds FD for 40 us, while a
       real 270 mV conversion holds it for about 165 us.
     - Before each signal window the bench holds FD with RAMP at the top and the
       bus still for the skipped codes times 231.5 ns. FD leakage was cut to at
       most 5.9 mV/ms at ff_hot (see the failure notes).
     - channel bench at 270 mV at every corner. The model, which should take FD
       leakage among its inputs, is not built yet.
   * - C3
     - serious
     - With no rule for WEN falling, a sequencer can hold WEN_RST until WEN_SIG
       rises, and the reset word is overwritten when OUT2 falls.
     - Each WEN falls during its window's last count, before RAMP returns or the
       bus changes. The channel bench drives WEN that way.
     - channel bench. The sequencer that must keep the rule is not built yet and
       stands in the pending list.
