Crossing runs
=============

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's supply, temperature and passive ranges that the five sign-off
corners leave out. The first table is from the schematic and the second from
the extracted core, each behind the production trim procedure, and every run
is one command of ``make crossings``::

   signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0 --at temp=TEMP

``bench/crossings.toml`` adds the five crossings to the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ss_cold_fastpass
     - ss, 1.08 V, 0 C, res and cap bcs
   * - ff_hot_low
     - ff, 1.08 V, 70 C, res and cap bcs
   * - ff_cold_high
     - ff, 1.32 V, 0 C, res and cap bcs
   * - tt_reswcs_capbcs
     - tt, 1.2 V, 27 C, res wcs, cap bcs
   * - tt_resbcs_capwcs
     - tt, 1.2 V, 27 C, res bcs, cap wcs

The tail row at 27 C (23 to 27 nA) applies only at 27 C. At 0 and 70 C the
tail is held to the stretch row (20 to 31 nA), so the 27 C row's miss at those
crossings is no fault.

.. list-table::
   :header-rows: 1

   * - Bench (row, limit)
     - ss_cold_fastpass
     - ff_hot_low
     - ff_cold_high
     - tt_reswcs_capbcs
     - tt_resbcs_capwcs
   * - startup (settle error, 2 %)
     - 0.00007 %
     - 0.00017 %
     - 0.00022 %
     - 0.00006 %
     - 0.00009 %
   * - tail (nA, farthest from 25 nA)
     - 22.20 (0 C)
     - 29.26 (70 C)
     - 22.44 (0 C)
     - 24.57
     - 24.49
   * - headroom (mV, 0 mV), V_AZ 0.76 and 0.80 V
     - 136.3 and 101.3
     - 114.2 and 79.3
     - 375.4 and 340.3
     - 242.0 and 207.0
     - 242.0 and 207.1
   * - az_loop (deg, 45), plain and FD 30 mV above V_AZ
     - 79.1 and 69.1
     - 90.4 and 90.2
     - 90.4 and 90.3
     - 90.2 and 90.1
     - 90.4 and 90.3
   * - latch_pattern (bit errors, 0), see below
     - 0 of 120
     - 0 of 120
     - 0 of 120
     - 0 of 120
     - 0 of 120
   * - noise (uV, 500), at the crossing's temperature
     - 252.3
     - 287.3
     - 246.9
     - 262.3
     - 262.7

On the extracted core
---------------------

The same ``make crossings`` ran again with the comparator and the second stage
extracted from ``layout/pixel_core.tcl`` (the configuration's ``layout``
keys), the bias and the latch bank from their schematics, in a worktree of
commit 5c1dde1 with the noise bench of commit 8e5932e (one core, 55 min 39 s
wall). The
start-up, tail and latch_pattern benches hold no drawn cell, so their figures
repeat those above. The tail runs at 0 and 70 C ended with the 27 C row
missed, as above, and ``make`` printed that they did not finish.

.. list-table::
   :header-rows: 1

   * - Bench (row, limit)
     - ss_cold_fastpass
     - ff_hot_low
     - ff_cold_high
     - tt_reswcs_capbcs
     - tt_resbcs_capwcs
   * - startup (settle error, 2 %)
     - 0.00007 %
     - 0.00017 %
     - 0.00022 %
     - 0.00006 %
     - 0.00009 %
   * - tail (nA, farthest from 25 nA)
     - 22.20 (0 C)
     - 29.26 (70 C)
     - 22.44 (0 C)
     - 24.57
     - 24.49
   * - headroom (mV, 0 mV), V_AZ 0.76 and 0.80 V
     - 136.3 and 101.3
     - 114.2 and 79.3
     - 375.4 and 340.3
     - 242.0 and 207.0
     - 242.0 and 207.0
   * - az_loop (deg, 45), plain and FD 30 mV above V_AZ
     - 71.0 and 57.3
     - 88.4 and 88.2
     - 88.5 and 88.5
     - 88.3 and 88.1
     - 88.7 and 88.6
   * - latch_pattern (bit errors, 0)
     - 0 of 120
     - 0 of 120
     - 0 of 120
     - 0 of 120
     - 0 of 120
   * - noise (uV, 500), at the crossing's temperature
     - 225.6
     - 260.3
     - 214.6
     - 234.0
     - 234.3

Every row is met at every crossing on the extracted core, the 27 C tail row
aside at 0 and 70 C. The auto-zero loop loses most at ss_cold_fastpass
(57.3 deg with FD 30 mV above V_AZ, against 69.1 deg on the schematic), as it
does at ss_cold in CI (60.6 deg extracted, 71.9 deg on the schematic).

Latch_pattern on the schematic
------------------------------

The latch_pattern figures come from the bench with ``.option chgtol=3e-16
trtol=1``, and each was run alone on one core::

   signoff sim bench/crossings.toml latch_pattern --corner CORNER --samples 0 --schematic -j 1 --out build/signoff/latch_fix_CORNER

A run takes 315 to 381 CPU seconds. The earlier run at ff_cold_high had been
stopped after 30 minutes beside a CI run, and alone it finishes in 315 CPU
seconds.

With chgtol alone, the bank read 5 of 120 bits wrong at tt_reswcs_capbcs.
These were bits 0, 2, 4, 6 and 8 of reset word 682, which held a 0 and turned
to 1 as the trip closed EN. This is a simulator artefact. The trip buffer's
regenerative edge fell inside one accepted 0.48 ns step, and in that step the
five latches settled in their other state, although D was low and no device
could pull their storage node down. With ``trtol=1`` the edge is resolved, the
storage node of a held 0 dips no lower than 1.13 V at any trip of that
crossing, and every word is held. A run with ``reltol=1e-5`` in place of
``trtol=1`` finds every trip within 0.07 ns of the same instant. If you loosen
either option to save time, the bench can count such flips as bank errors
again.
