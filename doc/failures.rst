Design failures
===============

Each entry gives what failed, its cause and the fix now in the design. The
runs named are ``signoff sim`` runs of the project's benches unless a scratch
deck is named.

Reference start-up deadlock at ss_cold
--------------------------------------

The reference stayed at 70 pA through the supply ramp at ss_cold. The start-up
copy charged node X while VBPC rose with VDD and cut off the cascodes. The copy
is now cascoded with its gate on VBPC.

Start-up node following VDD
---------------------------

The injector's gate coupling lifted node X through the ramp, and the leaker
carries only picoamperes at ss_cold, so injection was weak (start at 22 us at
tt, never at ss_cold). A 96 fF cap_cmim now holds X low through the ramp.

Reference current above U_T ln K / R
------------------------------------

The master ran 40 % above U_T ln K / R and moved by 2 % from 1.08 to 1.32 V,
because M2 sat at a large V_DS against M1 at V_GS and this kit's NMOS current
rises steeply with V_DS even at L = 10 um. A cascode pair (MC1, MC2) now holds
M2's V_DS at M1's, and R was centred again.

Uneven trim steps at ff
-----------------------

Steps ranged from 0.65 % to 2.1 % at ff because gate leakage of the closed
bypass switches flowed through about 280 kohm below them. The fixed part of the
resistor is now at the top of the string and the LSB at the bottom.

Shutdown current at ff_hot
--------------------------

With EN low the reference drew 139 nA at ff_hot through M2 and the string. A
switch (MEG) at the foot of the string now opens it.

Capacitance ratios on FD
------------------------

M1 at 0.5/4 had C_gs1 at about half of its own gate capacitance, because in
weak inversion the kit's C_gs grows with L squared. M1 is now 0.5/2 and a
cap_cmim on FD brings C_gs1/C_FD to 0.006 and C_gd1/C_FD to 0.002. Note that
PSP's operating-point cgs and cgd leave out the overlap capacitance, so these
ratios were measured with small-signal drives.

FD leakage from the auto-zero dummy
-----------------------------------

A half-size dummy switch on AZB was on through every conversion, and its gate
tunneling put +14.5 pA (tt) and +171 pA (ff_hot) into FD with FD 270 mV below
V_AZ. Over a 150 us CDS interval that droops FD by tens of LSB. It also made
the noise estimate at ff_hot 584 uV, because the gate current's noise lands on
the floating FD. The dummy was removed, the switch narrowed to 0.3/1 (its
overlap tunneling scales with W) and CFD grown to 10 x 10 um (150 fF). The
droop is now at most 5.9 mV/ms at ff_hot and 0.5 mV/ms at tt.

Charge-injection pedestal without the dummy
-------------------------------------------

Without the dummy, the 2/0.5 switch gave a 25 to 86 mV pedestal and the reset
trip left its window at every corner. The 0.3 um wide switch injects 1 to 6 mV.

Short auto-zero switches
------------------------

Switches with L = 0.13 um were tens of gigaohms at ss_cold, because short
devices have a much higher threshold in this kit. The switch is 1 um long.

Second-stage reset
------------------

With a 96 fF C_BL the 12.5 nA sink took 4 to 5 us to reset OUT2 after the ramp
step, longer than the time before each write enable. C_BL is now 34 fF, and the
common-source PMOS was made 0.3/10, which the ramp step turns off sooner. OUT2
then reset in at most 2.34 us. The PMOS is now 1/4 (see the next entry).

Second-stage switching point at fs_hot
--------------------------------------

At fs_hot the 0.3/10 PMOS switched only with OUT1 near 0.61 V while the tail
node sat at 0.57 V, so M1 was in triode at the reset trip and the CDS error
reached 5.1 LSB. A 2/2 PMOS moved the switching point up but put an offset in
the pair that changed with the FD level. The PMOS is now 1/4, the W/L of the
mirror's diode M3, so the second stage switches where the mirror node sits and
M1 keeps the same headroom as M2 (61.8 mV at fs_hot). The CDS error at
fs_hot is now 0.56 to 0.90 LSB.

Noise bench FD level
--------------------

The noise bench first held FD through a noiseless 1e15 ohm resistor, and
picoampere leakage then set FD's DC level anywhere from 0.35 to 0.70 V, so no
DC trip was found. FD is now held through a 1 GH inductor, which fixes its DC
level at V_AZ and leaves it floating at every frequency of the estimate.

Bench transfer gate wired gate-to-photodiode
---------------------------------------------

The channel bench's transfer gate was first instantiated with its gate and
source exchanged, so FD was pulled to ground before the first conversion. The
instance now follows the kit's pin order (drain, gate, source, bulk).

Photodiode left at a floating level
-----------------------------------

With the transfer gate held off from the operating point, the photodiode node
floated at about 80 mV and the gate leaked tens of picoamperes out of FD. The
bench now closes the transfer gates together with auto-zero, so each
photodiode starts at its FD level.

Held latches flipping in the simulator
--------------------------------------

In the channel bench at tt, two bits of the reset word read 0 where the bank
had closed on a 1, and the signal bank stayed transparent to its window's end.
A latch node holds about 1 fC, below ngspice's default charge tolerance of
10 fC, so the truncation-error control ignores those nodes, and a held bit can
jump from 0 to 1.1 V within one accepted 0.18 ns step as a bus line crosses
mid-rail. The enables stay clean through it, so this is a simulator artefact.
latch_pattern lost 11 bits at tt and 74 at ss_cold with the default, and one
under-range word at 1e-15. The latch_pattern and channel benches set
``chgtol=3e-16``, the largest value that held every word of latch_pattern at
the five sign-off corners. It was not enough at a crossing (see "Held latches
flipping at the trip edge").

Latches halfway at the operating point
--------------------------------------

In the channel bench's operating point the latches could rest halfway between
their states. In the column-equivalent bank (m = 399) they drew 6.8 mA, which
lifted the far-end VSS by 136 mV and starved every tail until the latches
settled 4.5 us into the run. The measured bank's latch nodes get a ``.nodeset``.

Channel run time
----------------

The first channel runs took more than 15 minutes each. A clock running through
the whole frame cost about 170 timesteps a microsecond, and the
column-equivalent pixel's 399 latch banks doubled both the device count and
the timesteps while counting. The clock now runs only through the two windows,
the locate pass runs with no clock, and the column-equivalent pixel keeps its
banks only as the loads they put on the bus and read lines. An XSPICE
oscillator as the clock cost no timesteps, but the Icarus co-simulation then
reported time reversals whenever ngspice rejected a step and the run aborted,
so the clock is an analog source read through an ADC bridge.

Of a channel run at tt and 150 mV on the extracted core, the trim took about
10 CPU s, the locate pass about 100 s and the conversion run about 1,550 s, so
folding the locate pass in would save no more than 7 %. The conversion run
accepted 81,212 timepoints. Raising ``trtol`` from 7 to 25 left its CPU time
unchanged (1,691 s against 1,704 s), so the timestep is not set by the
truncation-error control and the cost lies in each timepoint.

A profile of the same run (``rusage all``) spent 85 % of its time loading the
device equations, about 5 ms an iteration for some 500 PSP devices, at 3.6
iterations a timepoint. Inside the windows a count took about 270 timepoints,
200 of them in the 1.3 ns after the bus edge reached the bank. Partial runs to
14 us (about 11 counts) gave 3,802 timepoints as drawn, 3,802 again with
``trtol`` at 1 or 25, 3,125 with ``chgtol=1e-15``, 2,853 with
``reltol=3e-4`` and 2,112 with ``reltol=1e-3``. With ideal bus drivers, the
bank's data inputs cut off and the column-equivalent bus loads removed (for
the count only, not as a bench), ``reltol=1e-3`` still took 78 timepoints a
count. A whole conversion with ``reltol=1e-3`` took 925 CPU s against about
1,475 s and stored the same words at tt and 150 mV (80 and 335, CDS error
1.196 against 1.224 LSB). At tt and 270 mV it stored reset word 249 for a
trip near code 78, and at trim code 0 its run stopped with a timestep too
small at the signal trip, so ``reltol`` stays at 1e-4. At ff_hot and
270 mV it gave 2.782 LSB (2.842 in CI) in 1,152 CPU s.

The channel bench now replays the sequencer's and counter's own Icarus run as
PWL sources behind 300 ohm, with no clock, bridge, co-simulation or buffer
cell, and uses ``pivrel=0.1``. A whole conversion then took 235 to 246 CPU s
at 270 mV. The latches' ``trtol=1`` and ``chgtol=1e-16`` and the other banks'
count-edge load in the column-equivalent pixel brought a run to about
10 CPU minutes (see "Held bits flipping as the signal bank closed" and
"Behavioural bank current stopping the transient").

Open IMON pad
-------------

With the IMON pad open through 1 Tohm, the pad node was a floating drain and the
transient stopped with a timestep too small on IMON. The open pad is now 1 Gohm
with the pad's own 1 pF.

Tail current following FD
-------------------------

The uncascoded 1/10 tail leaf lost about 0.5 % of its current per 10 mV of
tail node, so the tail fell from 24.2 nA at FD = V_AZ to 21.6 nA 300 mV lower.
A cascode with its own gate bias needs about 0.19 V across the tail at
ss_cold, which the lowest FD level does not leave. Each tail is now a 4/1
device over the 1/10 leaf with both gates on VBN_TAIL, and the distribution's
diodes are the same stack. The tail holds within 2.5 % from 0.15 to 0.6 V.

IMON pad copy reading high
--------------------------

The pad leaf sat at the pad's 0.6 V, where drain bias raised its current by
18 %. That hid a master current of only 213 nA at code 16 (tt), and once the
copy was made faithful, ss_cold ran out of trim range (code 31 read 234 nA).
The pad copy is now a tail stack under 20 diode-connected copies of M1, which
hold it where the tails sit with FD at mid-swing, and the distribution's
master mirror was widened (2.35/4 and 9.4/1), so the codes land between 7 and
25 at the five corners.

C_FD below 150 fF
-----------------

FD's leakage at ff_hot would allow about 70 fF and the auto-zero loop at
ss_cold about 54 fF. With 75 fF the CDS error at a 270 mV step at tt rose to
2.42 LSB in a scratch deck that reproduces the channel bench within 0.1 LSB
(1.59 LSB at 150 fF), against the 2 LSB row, because the tail node pulls FD
through M1's gate between rest and trip and that error grows as 1/C_FD. A
0.3/2 M1 gave 1.96 LSB at 75 fF, too close to the row, and a narrower M1 leaks
more at ff_hot. C_FD stays 150 fF, about 1 uV/e-.

Trip buffer on the foot of OUT2's rise
--------------------------------------

The static trip buffer switched at 0.22 to 0.39 V of rising OUT2, close to the
0.166 V kick that a WEN rise put on OUT2 at fs_hot, and drew 76 to 255 nA while
OUT2 crossed it. It is now a 0.15/0.5 PMOS over a sink of two 0.3/10 leaves on
VBN_SS. It switches 0.24 to 0.32 V below VDD (0.76 to 1.16 V over the corners)
and draws 1.6 to 5.8 nA before the trip and nothing after it.

Altered sources without breakpoints
-----------------------------------

The channel run stops after the transfer, places the signal window and alters
the signal window's sources. The first version stopped with a timestep too
small at WEN_SIG's rise, because ngspice sets the breakpoint of a PWL source's
next corner only when the run reaches its previous corner, and an altered
pulse source sets none. Every altered source is a PWL with a corner at the
stop instant, where the run stops exactly.

Six-digit corners
-----------------

The altered corners were first written with ``$&``, which prints six
significant digits, so at 142 us the clock's 1 ns edges rounded onto each
other. ngspice warned of non-increasing PWL time points and stopped with a
timestep too small at a clock edge. The corners now go to ``alter`` as
vectors at full precision.

Folded conversion run
---------------------

A version of the channel bench that ran one transient, stopped after the
transfer, placed the signal window from the measured reset trip and FD step,
altered the signal window's sources and resumed, stored wrong words. At tt and
150 mV the signal bank closed at code 348 by the timing of its enable but read
back 341, with the previous word cleared to 0 as well as at 682, and with both
the first and the revised latch bank the reset and signal words read back
far from their trips (406 for a reset trip near code 72). The two-pass bench
never showed this. The cause was not found, so the bench keeps a locate pass
without a clock followed by the conversion run.

Held latches flipping at the trip edge
--------------------------------------

latch_pattern read 5 of 120 bits wrong at tt with res wcs and cap bcs. Bits 0,
2, 4, 6 and 8 of reset word 682 held a 0 and turned to 1 as the trip closed EN.
D was low at the time, and no device could pull their storage node down. With
``chgtol=3e-16`` alone, the trip buffer's regenerative edge fell inside one
accepted 0.48 ns step, and within that step the solver settled the five
latches in their other state. latch_pattern now also sets ``trtol=1``, which
resolves the edge. The storage node of a held 0 then dips no lower than 1.13 V,
and every word is held at the five corners and the five crossings. A 100 fC
upset on one held bit still reads as one error. The channel bench keeps
``chgtol=3e-16`` alone, because ``trtol=1`` costs latch_pattern 1.35 to 1.8
times its CPU time, and a channel run at that cost would take CI past its
limit. In the channel deck itself ``trtol=1`` turned out to change nothing: a
partial run to 14 us at ``reltol=1e-4`` and a whole conversion at
``reltol=1e-3`` took the same timepoints and iterations with and without it
(126,877 iterations, words 80 and 335), so the channel's step is not set by
the truncation-error control and latch_pattern's remedy has no counterpart
there. Until the channel bench replayed the sequencer's schedule, its runs
checked only that each word lay between codes 8 and 120 of its window, which
caught the ``reltol=1e-3`` trial's word 249 at 270 mV (see "Channel run
time") but would pass a flipped low bit. Each run now converts the instant
at which each bank closes into the bus code and fails unless the stored word
is that code or its neighbour, and the channel bench also sets ``trtol=1``
(see "Held bits flipping as the signal bank closed").

Seeded transient noise repeating one sequence
---------------------------------------------

The first transient-noise runs gave the same samples for every seed. The
sign-off header carries ``.option seed=1`` ahead of the deck, and ngspice keeps
the first seed option, so a deck's own ``.option seed`` and ``set rndseed`` were
ignored. Each run now calls ``setseed`` in its control block before ``tran``.
Two quiet runs and a repeated run of ``make noise-transient`` gave the same
figures.

CDS gain error of the extracted core
------------------------------------

The first channel run on the extracted core at tt and 150 mV gave a CDS error
of 2.78 LSB (0.65 LSB on the schematic). FD sat 0.38 mV below its rest level at
the reset trip and 1.19 mV below at the signal trip, so the step at the trips
was 0.64 % larger than at rest (0.24 % on the schematic). At rest RAMP is at
the top of the ramp, so the tail follows RAMP, while at a trip it follows FD.
Between the reset and the signal window the tail's move from rest to trip
therefore differs by about 0.1 V for a 127 mV step, and RAMP's by the step
itself. Extraction had put 0.34 fF of wiring between FD and the tail and
0.05 fF between FD and RAMP. The FD stubs crossed the tail's tracks, and FD's
gate track ran beside the pair.

The layout now orders the tracks so that FD lies outermost under the pair and
innermost beside the tail stack, with VSS between FD and the other nets. That
leaves 0.05 fF to the tail and 0.11 fF to RAMP. At 150 mV the error fell to
1.22 LSB (gain ratio 1.0047), but at 270 mV it is 2.71 LSB, above the 2 LSB of
the typical corner. A larger C_FD barely helped. With 200 fF (11.5 um square)
the 270 mV case gave 2.26 LSB (gain ratio 1.0042), and with 250 fF (12.9 um
square) 2.35 LSB (gain ratio 1.0037). Most of the remaining error does not
scale with C_FD as coupling would, and C_FD stays 150 fF. A copy of the
270 mV run with every extracted wiring capacitor removed except those on FD
gave 1.26 LSB (gain ratio 1.0038), so the wiring on OUT1, OUT2 and the tail
accounts for about a quarter of the gain error and for most of the code's
distance from the trips. The copy with FD's wiring removed and the rest kept
gave 1.90 LSB (gain ratio 1.0037). Either half of the wiring alone leaves a
gain ratio near 1.0037, the schematic has 1.0031, and the whole has 1.0050.

A further copy of the 270 mV run sampled FD just before each window as well,
with RAMP at the top. FD fell from 760.786 mV before the reset window to
760.224 mV at the reset trip (0.56 mV) and stood at 760.544 mV before the
transfer, 0.24 mV below where it started. After the transfer it held at
531.776 mV and 531.770 mV through the hold (6 uV), and fell to 530.324 mV at
the signal trip (1.45 mV). The step at the trips is thus 1.13 mV (2.3 LSB)
larger than at rest, 0.88 mV of it from the deeper dip at the signal trip and
0.24 mV from FD not returning after the reset window. The dip grows by about
0.33 % of the step, which is FD's coupling to the tail and RAMP as they move
from rest to trip, with M1 turning on. Droop is not a part of it. Fitting
the gain ratios at 155, 200 and 250 fF (1.0050, 1.0042, 1.0037) to
1 + a + b/C_FD gives a = 0.0016 and b = 0.53 fF, so a part that does not scale
with C_FD remains.

Most of that part is the bench's rest sample. The same run's FD waveform
rises from 758.88 mV at 42.0 us, as RAMP returns to the top at 42.13 us, to
760.55 mV at 44.0 us, where the step's first sample is taken, and 760.69 mV at
44.19 us, with OUT2 still at 1.03 V. The comparator has not recovered from
the reset trip when the rest step is sampled, so that step reads 0.23 mV
(0.46 LSB) small at every level, which is 0.0010 of the gain ratio at 270 mV.
The bench's reset window runs from 11.6 to 41.2 us, where the plan puts the
reset conversion at 6 to 38 us. From this run's figures, a settled rest
sample would leave the 270 mV case near 2.2 LSB (code 460 against a rest step
of 457.8 LSB), because the deeper dip at the signal trip (1.77 LSB) stays.

A trial in a separate worktree moved the reset window to start at count 35
(8.1 to 37.7 us, RAMP back at the top at 38.7 us) and was run at tt and
270 mV (``signoff sim signoff/guapix.toml channel --corner tt --at
step_mv=270 -j 3``). With the drawn trim it gave 2.251 LSB (rest step
229.00 mV, gain ratio 1.0039), as estimated. But OUT2 had not yet reset
from auto-zero when that window opened (0.65 V at 8.0 us in the run above),
so the trip buffer's kick margin fell from 1,091 to 435 mV, and to 319 mV at
trim code 0, whose FD step at the trips then disagreed with its code by
8.5 LSB. At codes 0 and 31 the error was 2.237 and 2.277 LSB. The trial was
not kept. The window has to open after OUT2 has reset (about 11 us in that
run) and close early enough for the comparator to recover before the
transfer, so the next step is to move auto-zero or the transfer as well.

A copy of the 270 mV run with M1 and M2 shortened from 2 to 1 um, the
extracted wiring kept, gave 1.83 LSB at gain ratio 1.0046 (against 2.71 LSB at
1.0050). M1's gate is therefore a small part of FD's coupling, and the lower
error is mostly the code's rounding (code 461 against a trip step of
461.3 LSB). The layout was not changed.

The fourth attempt rebuilt the channel bench on the sequencer's schedule. The
sequencer opens the reset window 26 cycles (6.0 us) after the ramp step, so
OUT2 has reset, and leaves 32 cycles (7.4 us) from the ramp's return to the
transfer, so the comparator has recovered: FD drifts at most 1.3 uV/us at tt
in the microsecond before each rest sample. The photodiode charge now gives
the named step at rest, and the channel gain of case C1 is 1.00279, the step
at the trips over the step at rest at tt and 150 mV, set once. In the CI run of
commit c0d0c09 the CDS error at tt is then 0.135, 0.326 and 0.789 LSB at 30,
150 and 270 mV (gain ratio 1.0199, 1.0028 and 1.0037), and cds_error_tt is
met.

Stops that ngspice blamed on IMON
---------------------------------

In ``make mismatch`` on the schematic, the third sample's locate pass stopped
with a timestep too small on IMON, 0.5 us after the reset trip, while the
first two samples ran. In the CI run on the extracted core the noise bench at
ss_cold and 27 C stopped the same way, as OUT2 tripped. That run repeats. Its
operating point shows the 250 nA pad copy starved with the pad open through
1 Gohm (IMON at 38 mV, the copy's cascode at 80 uV), so the pad was first taken
for the cause. It was not. The same noise run stopped at the same instant
(32.6875 us) with the kit's ESD diodes on the pad, with the pad held at 0 V
through 1 kohm (IMON at 2 pV), with ``itl4`` at 50 or 100, with ``gmin`` at
1e-11 and with ``trtol`` at 1 or 3. The last 30 timepoints before the stop
show what moves: OUT2 rising past 1.0 V, the trip buffer's SENSE falling and
its TRIP and SHUT nodes rising 0.33 V in 20 ns, while IMON stays at 37.8 mV.
The stop is the trip buffer's regenerative edge, which ngspice reports
against the wrong node. The pad open through 100 Mohm ran to its end
(237.7 uV), which only moved the solver's path.

The noise bench reads t_d where OUT2 crosses VDD/2, so its transient now
stops once OUT2 passes 0.75 VDD, before the trip buffer regenerates
(``stop when`` in the deck). At ss_cold and 27 C it then gives 237.7 uV and
t_d 3.61 us, and at tt and 27 C 234.5 uV as before (``signoff sim
signoff/guapix.toml noise --corner ss_cold,tt --at temp=27``). The channel
bench must run through that edge. Its runs at the five corners pass it, and
the third schematic mismatch sample was not run again.


Channel runs timed out under load
---------------------------------

In the clean-clone CI run of commit 8e5932e, the three ff_hot channel runs did
not finish within the bench's 45-minute wall-clock guard. Beside CI two other
ngspice runs (the diagnostic copies of the 270 mV run and ``make crossings``)
shared the eight cores, and a run at ff_hot needs about 35 CPU minutes alone
(2,076 s in CI before). The guard of the channel benches is now 90 minutes; it
only stops a hung run. The three ff_hot runs were repeated with ``signoff sim
signoff/guapix.toml channel --corner ff_hot`` on the same simulation inputs,
with six runs on the eight cores. They gave 1.866, 2.874 and 2.842 LSB at 30,
150 and 270 mV and a kick margin of 1,134.3 mV, as in the earlier CI run, in
2,299 to 2,388 CPU s each.

Photodiode charge short of the named levels
-------------------------------------------

The channel bench sized the photodiode charge as the level times 155 fF, but
the pulse delivered 0.905 of its nominal charge and FD carries about 166 fF on
the extracted core, so the steps at rest were 25.2, 127.0 and 228.8 mV at tt
for the rows named 30, 150 and 270 mV, and 41 to 61 mV short at the top level
over the corners. The locate run now measures the step with a nominal charge,
the charge is scaled to the named level, and the conversion fails when its own
step at rest misses the level by more than 1 %. At tt and 150 mV the step at
rest is 150.002 mV.

Held bits flipping as the signal bank closed
--------------------------------------------

With the words checked against the bus code at each bank's closing instant,
the channel run at sf_cold and 270 mV failed: the reset bank closed on code 84
and read back 653. Its held bits flipped as the signal bank closed at
199.74 us, the same artefact as the trip edge in latch_pattern. The channel
deck now sets ``trtol=1`` beside ``chgtol=3e-16``, and that run stores 84 and
627. A whole run at 270 mV takes 413 to 423 CPU s with it against 235 to
246 s without, before the other banks' supply current was added.

Once the other banks' supply current was in the column-equivalent pixel, the
CI run at sf_cold and 270 mV failed again: the signal bank closed on code 626
and read back 0. A copy of the run that saved the latch nodes showed the six
bits that held a 1 jump to the other state in the same accepted step in which
the trip buffer's output fell and closed EN (199.626 us), with no device able
to pull them. With ``chgtol=1e-16``, the value latch_pattern needed at
sf_cold, the same run stores 626, in 655 CPU s against 580 s. The channel deck
now sets ``chgtol=1e-16`` with ``trtol=1``.

Behavioural bank current stopping the transient
-----------------------------------------------

The column-equivalent pixel first drew the other 399 banks' charge per count
edge through a behavioural source proportional to the summed ``abs(ddt())`` of
the ten bus lines. The locate run then stopped with a timestep too small
(named on the bias's supply sense) at 32.34 us, just after the reset trip, and
with a smoothed absolute value the conversion stopped at the first bus edge.
Each bus line's two latch inputs at m = 798 now drive a real load of 3.27 fF a
bank, which draws the banks' measured charge (``make bank-supply``) through
devices. The channel run at tt and 150 mV then takes 631 CPU s, against
409 s without the banks' current.

Trip buffer threshold from a DC sweep
-------------------------------------

The trip buffer holds its trip until WEN falls, so a DC sweep of OUT2 can
start in either state. At ff_hot it started tripped with and without
nodesets, and the measurement failed. The threshold now comes from a
transient that raises WEN_RST with OUT2 low and lifts OUT2 at 0.5 mV/us. At tt
it reads 920.6 mV, against 919.8 mV from a DC sweep that started untripped.
The thresholds lie 0.18 V (ff_hot) to 0.35 V (ss_cold) below VDD, not 0.24 to
0.32 V as the kick margin read at the trip had implied.

Latch word at sf_cold with the longer bias wire
-----------------------------------------------

With the column wires sized for a 37.0 um pitch (14.8 mm), latch_pattern at
sf_cold read the closed reset word wrong. The word flipped within one
timestep at the trip buffer's regenerative edge, and swapping the wires one
at a time traced it to the longer VBN_SS wire. latch_pattern now sets
``chgtol=1e-16``, and it reads 0 of 120 bits wrong at the five corners. The
same runs showed OUT2 settling 0.9 uV below ground at ss_cold, which the
deck's marker for a failed measure (any level below zero) miscounted, so the
marker is now -100 V.

Step at the trips under a tighter reltol
----------------------------------------

``make channel-reltol`` ran the channel at ff_hot and 270 mV with reltol at
1e-5 against the sign-off runs' 1e-4, with the default solver and
``pivrel=0.1``. It stored the same words (66 and 608), the banks closed
within 7 ns of the same instants, and the step at rest agreed within 16 uV,
so the CDS error was 0.771 LSB against 0.770 LSB (1,093 CPU s against 633 s).
FD sampled where OUT2 crosses VDD/2 in the signal window did not agree: it read
500.30 mV against 493.99 mV, with the trip 3 ns apart, so the step at the
trips came out 264.71 mV against 271.04 mV. FD moves fast at the signal trip at
ff_hot, and the sample depends on the timestep there. gain_ratio and
cds_trip_error_lsb at ff_hot are therefore not figures to rely on, while
cds_error_lsb, which takes FD only at rest, is unchanged. The cause of the
fast move was not traced.

Noise model short of the estimate with subthreshold theory alone
----------------------------------------------------------------

The first model took each device's noise factor as 1/(2 kappa), the
subthreshold shot-noise value, and had no flicker noise. At tt and 70 C it
gave 187 uV against the ``.noise`` estimate's 257 uV, 27 % low and outside
the model_agreement row's 20 %. The estimate's breakdown by device showed the
PMOS mirror carrying about 65 % of the noise, with strong flicker noise below
about 20 kHz, and the kit's PMOS white noise at about 1.7 times its shot noise
(noise factor about 1.2 against 0.71). The model bench now measures each
device's noise factor and flicker density on a copy of that device at its trip
bias, and the model agrees within 2.0 to 2.7 % at every corner. The pure
subthreshold figure is still printed beside it (noise_subthreshold_gamma_uv,
10 to 12 % low).

Model inputs from fixed-size device copies
------------------------------------------

The first model bench copied each device at its drawn size from a table in
the bench. With the mirror loads drawn at 0.13 um it read 270.7 uV against
the estimate's 526.3 uV, 48.7 % apart, because its copies kept the 2 um
length. The bench now reads every device's size from the netlist that signoff
hands over, and on that fault reads 521.5 against 526.3 uV.

Model fault on C_BL
-------------------

C_BL drawn at a tenth of its size was tried as the planted fault that moves a
figure of the model. The model put it at 260 uV at tt and 27 C against 233 uV,
far from the noise row's 500 uV, and the layout script then left C_BL's top
plate unconnected (Magic extracted it on a net of its own), so the noise runs
stopped in the trim's operating point instead of missing the row. The layout
script's connection to C_BL holds only at its drawn size. The planted fault is
now the mirror loads drawn at the minimum length (0.13 um against 2 um), which
gave 526.3 uV at fs_hot and 70 C in a copy of the tree.

Read lines sensed later than the read-out samples them
------------------------------------------------------

The channel bench read the lines 0.3 us after RSEL rose, while the read-out
samples them on the first clock edge after RSEL rises, 231.5 ns later. A slow
discharge could then pass the bench and still give the read-out a wrong word.
The bench now senses at the read-out's edge. At ss_cold and 150 mV a
discharged line reads 8.3 mV there (1.0 mV at 0.3 us), and the words of
``signoff sim signoff/guapix.toml channel --corner ss_cold --at step_mv=150``
and of the sf_cold run at 270 mV were the same as in the CI run of commit
a1d1429 (89 and 391, 84 and 626).

Trim string without EXTBlock on its bodies
------------------------------------------

The first drawn reference failed LVS with no rppd found in the layout. The
script that adds EXTBlock to Magic's GDS grew only GatPoly, which in Magic's
rppd covers the two heads and not the body, so the PolyRes body lay bare and
signoff dropped every unit. EXTBlock is now grown from the heads and the body
together (``layout/extblock.py``).

Metal2 pads on the resistor heads
---------------------------------

The first drawn reference had 216 Metal2 areas under 0.144 um2 (M2.d), two on
every resistor unit. The kit's rppd generator puts a Via1 and a small Metal2
pad on each head by default. The units are now drawn with ``vias 0`` and
reach their tracks on Metal1.

Distribution rows too far from their ties
-----------------------------------------

The first drawn distribution had 17 LU.b errors. Its rows of 1/10 leaves are
up to 83 um long with ties only at their ends, so N+ diffusion lay more than
20 um from a substrate tie. The layout script now breaks every row with a tie
at most 30 um from the last one, and both drawn blocks pass DRC.

Column-equivalent netlist with the drawn reference
--------------------------------------------------

With the reference drawn, every channel run stopped before simulating, with
"bare device Rfloat0 is not scaled". The extracted reference ties each of
its 108 floating pieces (one for each resistor unit) to ground through
1e15 ohm, and the column-equivalent scaling refused plain resistors. It now
divides a plain resistor by the copy count, as for copies in parallel.
