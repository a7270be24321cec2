Channel run time
================

A channel run is one trim search, one trip-threshold sweep, one locate run
and one conversion run of the channel deck, all on one core. This page gives
where its CPU time goes, the trials made to cut it and the settings kept. Every
run named here was made on the extracted comparator and second stage with the
bias and the latch bank from their schematics, with other simulations
sharing the eight cores, so CPU seconds of runs made at different times differ
by up to about 20 % for the same work. The accepted timepoints and Newton
iterations do not depend on the load, and they are the figures to compare.

Profile
-------

The profile is the conversion at ff_hot and 270 mV (``signoff sim
bench/conversion.toml conversion --corner ff_hot --samples 0 --at step_mv=270
--out build/signoff/ci_base``), with ``GUAPIX_WAVEFORMS=1`` so that the
timepoints could be counted, on the tree of commit 8fb7e30.

.. list-table:: CPU time by stage
   :header-rows: 1

   * - Stage
     - Runs
     - CPU s
     - Accepted timepoints
   * - trim search
     - 6 operating points
     - 2.5
     -
   * - trip threshold sweep
     - 1
     - 9.0
     -
   * - locate run (bus held, to 54.25 us)
     - 1
     - 54.8
     - 3,849
   * - conversion run (to 211.44 us)
     - 1
     - 1,432.8
     - 95,193
   * - whole run (``cpu_s``)
     -
     - 1,499.5
     -

.. list-table:: Conversion run by phase
   :header-rows: 1

   * - Phase
     - Length (us)
     - Accepted timepoints
     - Share
   * - run-up (reset, auto-zero, ramp step)
     - 13.77
     - 741
     - 0.8 %
   * - reset window (128 counts)
     - 29.86
     - 45,392
     - 47.7 %
   * - recovery
     - 7.41
     - 282
     - 0.3 %
   * - transfer
     - 1.16
     - 256
     - 0.3 %
   * - hold
     - 128.71
     - 3,187
     - 3.3 %
   * - signal window (128 counts)
     - 29.86
     - 44,915
     - 47.2 %
   * - read
     - 0.66
     - 419
     - 0.4 %

The two windows hold 95 % of the timepoints, about 354 for each of the 255
count edges: 225 within 10 ns of the edge leaving its driver, and 310 within
50 ns. Outside the windows the step sat at the 50 ns limit. CPU time follows
the timepoints: partial runs of the same deck to 13.7 us and to 22 us took
19.5 and 201.2 CPU s, so a count in the reset window costs about 5.2 CPU s,
and the matrix load (the PSP devices) takes 85 % of the analysis time against
10 % for the factorisation.

Partial runs of the same deck to 16 us (the run-up and nine counts) show what
the count edges cost. The column-equivalent pixel's bus loads take a third of
the timepoints of a count.

.. list-table:: Partial runs to 16 us at ff_hot and 270 mV
   :header-rows: 1

   * - Deck
     - Accepted timepoints
     - Newton iterations
     - Timepoints a count
   * - as landed
     - 4,595
     - 14,519
     - 428
   * - bus loads removed
     - 3,348
     - 11,032
     - 290
   * - bus loads without their 1.30 pF inner load
     - 4,530
     - 14,229
     - 421
   * - bus loads as 0.35 pF to each rail, no devices
     - 3,833
     - 11,932
     - 344
   * - read ports as one device each
     - 4,584
     - 14,378
     - 427
   * - ``maxord=3`` with the read ports as one device
     - 4,584
     - 14,378
     - 427

Only the first and the fifth row are benches. The others were cuts made to
find the cost, and they do not draw the banks' charge.

Trials
------

A change is kept only if the run stores the same words and its figures stay
within these tolerances: 0.05 LSB of cds_error_lsb, 10 uV of the step at
rest, 5 mV of the kick margin and 1 % of the pixel and bias power. chgtol,
trtol and reltol were not changed (see the design failure notes, "Held bits
flipping as the signal bank closed").

.. list-table:: Trials at 270 mV
   :header-rows: 1

   * - Change
     - Run
     - CPU s before, after
     - Timepoints before, after
     - Result
   * - largest step 500 ns instead of 50 ns
     - locate deck of the ff_hot profile, rerun as a scratch copy
     - 66.3, 50.3
     - 3,849, 3,117 (11,711 and 10,101 iterations)
     - step at rest 298,264 uV in both, reset trip 5.4 ns earlier, FD 9 uV
       higher at both rest samples
   * - read ports as one device each (1,894 to 1,814 equations)
     - partial run to 16 us at ff_hot
     - 70.8 to 81.6, 73.0 to 79.0 (side by side)
     - 4,595, 4,584 (14,519 and 14,378 iterations)
     - kept with the largest step, whose whole runs it shared, with no
       measurable gain; at ff_hot the pair and the single device leak
       116.28 nA alike, the pair's inner node at 0.85 uV (scratch deck)
   * - ``maxord=3``
     - partial run to 16 us at ff_hot
     - 
     - 4,584, 4,584
     - no effect, not kept
   * - bus loads as the open latch input's four-device stack
     - partial run to 16 us at ff_hot
     - 
     - 4,595, 4,674
     - more timepoints, and a change of the model, not kept
   * - both kept changes
     - whole channel run at ff_hot
     - 1,499.5, 1,438.7
     - 95,193, 92,881 (locate 3,849, 3,130)
     - words 66 and 608 in both, cds_error_lsb 0.767 and 0.747, step at rest
       270,010 and 270,020 uV, kick margin 1,070.6 and 1,067.2 mV, pixel power
       100.11 and 99.97 nW, bias power 1.6404 uW in both
   * - both kept changes
     - whole channel run at tt
     - 1,514.1, 1,365.8
     - 94,355, 91,735 (locate 3,771, 3,174)
     - words 79 and 621 in both, cds_error_lsb 0.789 in both, step at rest
       269,999 uV in both, kick margin 896.1 and 894.7 mV, pixel power 42.095
       and 42.129 nW, bias power 1.2728 uW in both
   * - both kept changes
     - whole channel run at sf_cold
     - 1,505.6, 1,789.4
     - 92,776, 90,095 (locate 3,761, 3,079)
     - words 84 and 626 in both, cds_error_lsb 0.779 and 0.777, step at rest
       270,004 and 270,005 uV, kick margin 817.0 and 816.3 mV, pixel power
       31.793 and 31.781 nW, bias power 1.0374 uW in both

The whole runs are ``signoff sim bench/conversion.toml conversion --corner
CORNER --samples 0 --at step_mv=270``, before on commit 8fb7e30 and after with
both changes. The CPU seconds of the whole runs moved by -4 %, -10 % and +19 %
with the load from other runs, and the timepoints fell by 2.4 to 2.9 % in the
conversion and 16 to 19 % in the locate run. Partial runs to 16 us
made side by side took 70.8, 80.1 and 81.6 CPU s as landed and 73.0 and
79.0 s with the read ports as one device, so the 20 devices fewer gave no gain
that the load's scatter lets you see. A channel run therefore takes about 3 %
less CPU time with both changes, from its timepoints. The locate run already stops 50 ns after FD's second rest sample, so it
had nothing left to cut.

The kept changes do not reach the third of the CPU time that CI needs. The
channel run's time is in the count edges, about 290 timepoints a count with
the bus loads removed, and that part is set by ``chgtol=1e-16`` on the
measured bank's 1 fC nodes and by the bank's 286 devices, neither of which
can change without losing the words that those settings hold.

Integration rule and tolerances
-------------------------------

The configuration's ``method=gear`` spends its timepoints after every count
edge. Copies of the ff_hot conversion deck at 270 mV (from ``signoff sim
bench/conversion.toml conversion --corner ff_hot --samples 0 --at
step_mv=270 --out build/signoff/sch_ff``, tree of commit b441036) were cut at
16 us, the run-up and about ten counts, and run side by side:

.. list-table:: Partial runs to 16 us at ff_hot and 270 mV
   :header-rows: 1

   * - Deck
     - Accepted timepoints
     - Newton iterations
     - CPU s
   * - as landed (gear, ``chgtol=1e-16``, ``trtol=1``)
     - 4,493
     - 14,452
     - 91.3
   * - trapezoidal rule, same tolerances
     - 3,292
     - 11,080
     - 67.4
   * - trapezoidal rule, ``trtol=3``
     - 2,292
     - 8,249
     - 52.5
   * - trapezoidal rule, ``chgtol=1e-15``
     - 2,542
     - 8,740
     - 46.7
   * - trapezoidal rule, ``chgtol=1e-14``
     - 1,869
     - 6,424
     - 40.0
   * - trapezoidal rule, default ``chgtol`` and ``trtol``
     - 1,023
     - 4,060
     - 30.6
   * - gear, default ``chgtol`` and ``trtol``
     - 1,369
     - 5,261
     - 32.2
   * - gear, supply straps at 1 mohm
     - 4,115
     - 13,023
     - 84.8
   * - gear, driver edges of 5 ns in place of 1 ns
     - 4,498
     - 14,605
     - 89.2

The tolerances hold the words, so they stay. With the trapezoidal rule and
the default ``chgtol`` and ``trtol``, ``latch_pattern`` (``signoff sim
signoff/guapix.toml latch_pattern`` on a scratch copy of its deck) read 31,
26, 14, 62 and 43 of 120 bits wrong at tt, ss_cold, ff_hot, sf_cold and
fs_hot, and channel runs with those settings stopped in their locate run with
a timestep too small on IMON at the reset trip, at every corner tried.

The channel deck now takes the trapezoidal rule with the same tolerances.
Whole runs (``signoff sim bench/conversion.toml conversion --corner CORNER
--samples 0 --at step_mv=270``) against gear on the same tree:

.. list-table:: Whole runs at 270 mV, gear and the trapezoidal rule
   :header-rows: 1

   * - Corner
     - Words
     - cds_error_lsb
     - Step at rest (mV)
     - Kick margin (mV)
     - Pixel power (nW)
     - CPU s
   * - ff_hot, gear
     - 57, 599
     - 0.757
     - 270.015
     - 1,024.6
     - 129.170
     - 1,659.0
   * - ff_hot, trapezoidal
     - 57, 599
     - 0.767
     - 270.010
     - 1,024.6
     - 129.220
     - 1,367.6
   * - ss_cold, gear
     - 88, 630
     - 0.739
     - 270.020
     - 666.4
     - 31.044
     - 2,016.4
   * - ss_cold, trapezoidal
     - 88, 630
     - 0.767
     - 270.010
     - 666.5
     - 31.051
     - 1,421.6

The figures stay within the tolerances above, and the bias power is the same
in each pair. The trapezoidal runs at tt, sf_cold and fs_hot stored 77 and
619, 83 and 625, and 83 and 625, each the bus code at its bank's closing,
in 1,478, 1,262 and 1,213 CPU s with eight runs sharing the cores. At tt and
270 mV the trim codes 0 and 31 stored 78 and 620, and 75 and 617 (0.787 LSB
each, 1,292 and 1,255 CPU s), and the range case stored 0 and 127 in 1,297
CPU s. The
trip-threshold sweep takes the trapezoidal rule too, damped with
``xmu=0.4``, because gear stopped at fs_hot and the plain rule at ff_hot on
the drawn bank (design failure notes, "Trip threshold sweep stopping at
fs_hot").

Bus loads of the column-equivalent pixel
----------------------------------------

Each bus line of the column-equivalent pixel drives a plain inverter at
m = 798 into 1.30 pF (3.27 fF a bank), meant to draw the other 399 banks'
charge per count edge as ``make bank-supply`` measured it (1.96 fC a bank at
tt and 4.56 fC at ff_hot, 0.78 and 1.82 pC for 399 banks). That
characterisation drove one bank through 300 ohm with 1 ns edges. At the far
end of the column the bus edge takes 12.3 ns from 10 % to 90 % (GRAY0 at
14.008 to 14.020 us at ff_hot), and the inverter conducts from rail to rail
through most of it. A partial run of the channel deck at ff_hot and 270 mV to
14.7 us with the column-equivalent pixel's supply current saved gave:

.. list-table:: Column-equivalent pixel at the first three count edges, ff_hot
   :header-rows: 1

   * - Figure
     - Value
   * - charge from VDD_EQ a count edge, above its idle draw
     - 8.2, 8.9 and 10.7 pC
   * - the same charge from ``make bank-supply``, 399 banks
     - 1.82 pC
   * - VSS_COL at the first edge, at rest
     - 103.4 mV, 0.8 mV
   * - VDD_COL at the first edge, at rest
     - 1.2168 V, 1.3192 V

The load therefore draws 4.5 to 6 times the characterised charge at ff_hot,
most of it as crowbar current, and moves both far-end rails by about 100 mV at
every edge. Those rail steps reach every small node of the measured bank, and
they may be the cause of the 30 to 45 mV kicks of FD at each count edge that
the waveform run of ``make plots`` showed. The characterisation's 1 ns edges
are not those at the far end, though. A scratch deck that drove one bus load
with 15 ns linear edges from ideal supplies at ff_hot drew 35 to 37 pC an edge
from VDD with the plain inverter, and 29 to 31 pC with the open latch input's
four-device stack in its place, so a real bank's input also conducts much
longer through a slow edge. Which charge the column's banks draw along the
column was not run. Removing the inverters' current while keeping their gate
load (the 0.35 pF row above) cut a count from 428 to 344 timepoints, but any
change of this load moves the kicks and possibly the words, so it is a change
of the model and not of the run time, and it was not made here.

Order of the sign-off runs
--------------------------

``signoff run signoff/guapix.toml`` runs the stand-in bench of each
``[[cell]]`` entry before the specification rows. It takes the cells in the
configuration's order (startup, tail, channel, then latch_pattern), runs every
row of that bench on the eight cores at once and waits for the last run before
it starts the next bench. Only then does it run the other rows, in the order
of the rows with the locked file's first, so the order of the ``[[bench]]``
entries makes no difference. The channel runs therefore go in waves of eight,
and the range case, which had a
bench of its own (channel_range), started only in the last batch, after every
channel run, where it was the longest run (700 CPU s against 212 for the flow
and 119 for a model run in the CI run of commit dd39e1f).

The range case was then run by the channel bench itself when a row set
``range_case = 1``, and the under_range and over_range rows name
``channel.under_range_code`` and ``channel.over_range_code``. It joined the
channel batch, whose 22 runs went in waves of 8, 8 and 6. ``signoff sim
build/ci_range.toml range_check --corner tt --samples 0 --at range_case=1``, a
scratch configuration that adds a bench with the plain command, gave
under_range_code 0 and over_range_code 127 in 1,398 CPU s. With three more
channel runs the batch would hold 25 runs, which fills a fourth wave with one
run unless the runs differ in length.

signoff 1.6c keeps one pool of eight runs for every row and fills it in the
order of the rows, the locked file's first. In the clean-clone CI run of
commit 11d110d the range case, a project row, started at 82 minutes, after
the last locked row's runs, and ran alone for about 13 minutes at the end (01:40 to 01:53 in a run that
started at 00:13).
The channel run at tt and 30 mV, the first channel run to start, now converts
the range frame after its own frame (``--range-with tt:30`` in the bench's
command), and the under_range and over_range rows read that run. The range
frame runs as the ``range`` deck in the same run folder.

The Makefile's ``signoff`` target starts ``signoff/comparator.toml`` and
``signoff/second_stage.toml`` (and any other configuration added to
``signoff/``) beside ``signoff/guapix.toml``, and their output is printed
after the main run, each from its own log in ``build/signoff/``. The target
fails if any of the runs fails. They first ran under ``nice -n 19``, where
their KLayout DRC runs got about 2 % of a core each beside eight channel runs
in a clean-clone CI run, so they could pass signoff's own time-outs. They now
keep the normal priority and share the cores.

Clean-clone CI
--------------

The clean-clone CI run of commit 11d110d (``env -u HOME CI=true bash
.ci/run`` on a fresh clone with shared/ beside it, nothing else running) took
103.6 minutes and ended with every configuration SIGNOFF PASS. The spec check
of ``signoff/guapix.toml`` took 5,927 s and its faults 240 s. The block
configurations ended SIGNOFF PASS within the first 21 minutes, beside the
first channel runs. The 22 channel runs took 1,070 (the range case) to 1,829 CPU s each,
34,000 CPU s in all, so on eight cores they need 71 minutes at best.

The 30-minute aim is not met, and ``ci_time`` stays in ``signoff/pending``.
Reaching it needs each channel run near a third of its present cost. The
tolerances that hold the latches set most of that cost (see "Integration rule
and tolerances"), and the column-equivalent pixel's bus loads a third of the
timepoints of a count, with no cheaper load yet shown to draw the same charge.
Moving the range frame onto the first channel run removes the lone run at the
end. From the run above this saves at most 13 minutes, and no CI run has
timed it.
