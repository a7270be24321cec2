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
weak inversion the kit's C_gs grows with L squared. M1 was made 0.5/2 with a
10 x 10 um cap_cmim on FD (C_gs1/C_FD 0.006, C_gd1/C_FD 0.002), and is now
0.3/1 with 14 x 14 um (see "CDS error at a gain of 1"): C_gs1 is 0.32 fF at
12.5 nA against 0.82 fF at 0.5/2, about 0.001 of C_FD. Note that PSP's
operating-point cgs and cgd leave out the overlap capacitance, so these
figures were measured with small-signal drives.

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
the pair that changed with the FD level. The PMOS was made 1/4, the W/L of
the mirror's diode M3, so the second stage switches where the mirror node sits
and M1 keeps the same headroom as M2 (61.8 mV at fs_hot). It is now 0.3/1.2,
the same W/L with a smaller gate (see "CDS error at a gain of 1"), and the
headroom at fs_hot is 50.8 and 16.4 mV with V_AZ 0.76 and 0.80 V.

Noise bench FD level
--------------------

The noise bench first held FD through a noiseless 1e15 ohm resistor, and
picoampere leakage then set FD's DC level anywhere from 0.35 to 0.70 V, so no
DC trip was found. FD is now held through a 1 GH inductor, which fixes its DC
level at V_AZ and leaves it floating at every frequency of the estimate.

Bench transfer gate wired gate-to-photodiode
--------------------------------------------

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

In the channel bench at tt two held bits read wrong. A latch node holds about
1 fC, below ngspice's default charge tolerance of 10 fC, so a held bit could
jump within one accepted step as a bus line crossed mid-rail. The
latch_pattern and channel benches set ``chgtol`` below the default (see the
two notes that follow for the values now used).

Latches halfway at the operating point
--------------------------------------

In the channel bench's operating point the latches could rest halfway between
their states. In the column-equivalent bank (m = 399) they drew 6.8 mA, which
lifted the far-end VSS by 136 mV and starved every tail until the latches
settled 4.5 us into the run. The measured bank's latch nodes get a ``.nodeset``.

Channel run time
----------------

The first channel runs took more than 15 CPU minutes each, 85 % of it in the
device equations at about 270 timepoints a count, most of them in the 1.3 ns
after each bus edge. ``trtol`` changed nothing, and ``reltol=1e-3`` stored a
wrong word at 270 mV, so reltol stays 1e-4. The bench now replays the
sequencer's and counter's own Icarus run as PWL sources behind 300 ohm in
place of a clock, ADC bridge and co-simulation, runs the locate pass with the
bus held, keeps the other 399 banks only as their loads, and sets
``pivrel=0.1``. The later fixes for the latches (``chgtol=1e-16``,
``trtol=1``) and the other banks' count-edge load brought a run back to about
10 CPU minutes.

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
more at ff_hot. C_FD stayed 150 fF then. Those figures took the error against
a fitted channel gain; at a gain of 1, 150 fF missed the row (see "CDS error at
a gain of 1"), and C_FD is now 14 x 14 um.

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

A channel bench that ran one transient, altered the signal window's sources
after the transfer and resumed stored words far from the closing codes (341
for a bank closed on 348). The cause was not found, so the bench keeps a
locate pass followed by a separate conversion run.

Held latches flipping at the trip edge
--------------------------------------

latch_pattern read 5 of 120 bits wrong at tt with res wcs and cap bcs: held
bits turned over as the trip buffer closed EN, with no device able to pull
them. With ``chgtol=3e-16`` alone the regenerative edge fell inside one
accepted 0.48 ns step. latch_pattern now also sets ``trtol=1``, which resolves
the edge, and every word holds at the five corners and the five crossings.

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

The first channel run on the extracted core gave 2.78 LSB at tt and 150 mV
(0.65 LSB on the schematic), and 2.71 LSB at 270 mV after a first fix.
Extraction had put 0.34 fF between FD and the tail and 0.05 fF between FD and
RAMP, because FD's stubs crossed the tail's tracks, and the bench sampled the
step at rest before the comparator had recovered from the reset trip, which
read the step 0.23 mV small. A larger C_FD and shorter input devices barely
helped. The tracks were reordered so that FD lies outermost under the pair,
with VSS between it and the other nets (0.05 fF to the tail, 0.11 fF to RAMP),
and the bench was rebuilt on the sequencer's schedule, which opens the reset
window after OUT2 has reset and leaves 7.4 us for recovery before the
transfer. The error at tt was then 0.135, 0.326 and 0.789 LSB at 30, 150 and
270 mV (CI run of commit c0d0c09), taken against the step times a fitted
channel gain, which hid the next fault ("CDS error at a gain of 1").

Stops that ngspice blamed on IMON
---------------------------------

The noise bench at ss_cold and 27 C stopped with a timestep too small that
ngspice named on IMON, as OUT2 tripped. The pad was not the cause: the stop
stayed at the same instant with the pad shorted, with ESD diodes on it and
with other ``itl4``, ``gmin`` and ``trtol`` values. The stop is the trip
buffer's regenerative edge. The noise bench reads t_d where OUT2 crosses VDD/2,
so its transient now stops once OUT2 passes 0.75 VDD, before that edge.

Channel runs timed out under load
---------------------------------

In the CI run of commit 8e5932e the three ff_hot channel runs passed the
bench's 45-minute guard, with two other ngspice runs sharing the cores. The
guard is only against a hung run, so it was raised. Run on the same inputs
they gave the same figures as before.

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

With each word checked against the bus code at its bank's closing instant, the
channel run at sf_cold and 270 mV stored 653 for a reset bank closed on 84, and
later 0 for a signal bank closed on 626. The held bits turned over in the same
accepted step in which the trip buffer closed EN, as in latch_pattern. The
channel deck now sets ``chgtol=1e-16`` with ``trtol=1``, and those runs store
84 and 626.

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

Trip threshold sweep stopping at fs_hot
---------------------------------------

On the tree of commit b441036 the trip-threshold sweep at fs_hot stopped with a timestep too small on IMON at the buffer's regenerative
edge (OUT2 at 757 mV), so every fs_hot channel run failed before its
conversion. The clean-clone CI run of commit b441036 failed in
``signoff/guapix.toml`` after 96 minutes, and its output past the block
configurations was not kept, so this is the failure found on that tree and not
a read of that run. The plain trapezoidal rule read 756.7 mV there, but it
stopped at ff_hot on the drawn bank at WEN_RST's 1 ns edge (timestep too small
on the reference's enable node). The sweep now takes the trapezoidal rule with
``xmu=0.4``, which reads 757.1 mV at fs_hot and 1,111.6 mV at ff_hot on the
drawn bank, where gear reads 1,111.6 mV.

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

``make channel-reltol`` (ff_hot, 270 mV, reltol 1e-5 against 1e-4) stored the
same words, and the CDS error agreed (0.771 against 0.770 LSB), but FD sampled
at the signal trip read 500.30 against 493.99 mV. FD moves fast there at
ff_hot, so the sample depends on the timestep. gain_ratio and
cds_trip_error_lsb at ff_hot are therefore not figures to rely on, while
cds_error_lsb, which takes FD only at rest, is unchanged. The cause of the
fast move was not traced.

Noise model short of the estimate with subthreshold theory alone
----------------------------------------------------------------

With each device's noise factor at the subthreshold 1/(2 kappa) and no
flicker noise, the model gave 187 uV against the estimate's 257 uV at tt and
70 C, 27 % low. The PMOS mirror carries about 65 % of the noise, with strong
flicker below 20 kHz and white noise about 1.7 times its shot noise. The model
bench now measures each device's noise factor and flicker on a copy at its trip
bias, and the model agrees within 2.0 to 2.7 % at every corner.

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

Drawn latch bank without trips at ss_cold
-----------------------------------------

The first drawn bank made no trip in any window of the latch pattern at tt and
ss_cold (106 bit errors), where the schematic passed at every corner. The trip
buffer discharges SENSE through its sink (MNL1 and MNL2, 0.3/10 in series on
VBN_SS), and the drawing put 5.5 fF of wiring on SENSE, 2.6 fF on SINK and
10 fF on SHUT, whose track crossed the long sinks. In a scratch deck of the
pattern's first window at tt, OUT2_LOW had not fallen by 3.3 us, against
2.59 us on the schematic, and the bus moves at 3.2 us. Moving the short
devices between the long sinks and turning those on SENSE and TRIP so that
their gates face the channels between the rows brought SENSE to 2.5 fF and
SHUT to 0.1 fF. The trip then came at 2.97 us at tt and not within the window
at ss_cold. MNL1 and MNL2 are now 1.2/10, four times the sink current, and the
drawn bank trips at 2.62 us (tt) and 2.82 us (ss_cold) in that deck, against
2.59 and 2.91 us for the schematic before the change.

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

Channel runs too slow on the extracted bias
-------------------------------------------

With the drawn reference and distribution in ``signoff/guapix.toml``, a whole
tt conversion at 150 mV did not finish within the bench's 60-minute guard (49
CPU minutes in its conversion run, against 1,766 CPU s for the whole run on the
schematics). Copies of its measure deck cut at 16 us took 5,551 to 5,562
timepoints with every reference netlist, but 158 CPU s as extracted, 137 s
with the rppd bodies joined to VSS, 284 s with each body split between its
heads and 88 s on the schematic. Magic extracts each rppd body as a node that
the rppd card does not name (108 nodes, which the sign-off ties to ground
through 1e15 ohm), and a resistor body can't be tied to a net, so the layout
stays. The cost of a solve follows the capacitor pairs away from VSS (883,
470 and 1,231), so the reference's coupling capacitors are the likely cause.
This was not traced further. Not fixed: the channel takes the bias from its
schematics, and this is listed in ``signoff/pending``.

CDS error at a gain of 1
------------------------

The channel bench took the CDS error against the step at rest times a channel
gain of 1.00279, fitted once from the design's own conversion at tt and
150 mV. Production sets only a trim code, so the constant hid an error that a
chip would show. At a gain of 1 the conversion at tt read 2.293 LSB at 270 mV
and 3.330 LSB at 300 mV, against 2 LSB (words 77 and 619, and 77 and 680).

The code grew faster than the step, about 0.46 % of it, for two causes found
in a scratch copy of the conversion with the measured bank cut to its trip
buffer, which read the ramp at both trips (2.73 LSB at 300 mV without
quantisation):

- The tail node follows RAMP at rest but FD at the trips, so between rest and
  trip it pulls the floating FD through M1's gate and the drawn FD wiring by a
  share of the step.
- The trip slows at the low end of the swing: the noise bench's t_d at tt
  grew from 3.70 us with FD at V_AZ to 4.02 us 300 mV below (1.28 LSB at
  300 mV), 2.92 and 3.10 us with the comparator's schematic. Dropping the
  drawn comparator's 10.3 fF of wiring on OUT1 from the copy brought the
  difference to that of the schematic, and with the second stage's PMOS also
  at 0.5/2 to 0.03 LSB, so the slowdown follows OUT1's load.

Attempts:

1. C_FD 14 x 14 um instead of 10 x 10 um, set in the scratch copy's extracted
   comparator: 2.13 LSB at 300 mV, and 17 x 17 um gave the same, so C_FD alone
   does not reach the row.
2. Drawn and extracted: also M1 and M2 at 0.3/1 (C_gs 0.32 fF against 0.82 fF) and the second
   stage's PMOS at 0.5/2 (the same W/L as 1/4): t_d 2.78 and 3.06 us in the
   noise bench at tt, still 1.1 LSB at 300 mV from t_d alone. Its channel runs
   at tt were stopped unfinished to free the cores.
3. Drawn and extracted: also an empty track or strap slot on each side of
   OUT1 in the comparator (wiring on OUT1 from 10.3 to 6.5 fF) and the PMOS at
   0.3/1.2: 1.11 LSB in the scratch copy at 300 mV, and 0.328 LSB in the
   channel run at tt and 300 mV (words 69 and 669), 0.293 at 270 mV. But the
   lower channels' slots took the pitch to 81.75 um, and with the longer
   column wires a discharged read line at ss_cold read 0.441 V at the
   read-out's sampling edge, within 10 % of half the supply (0.418 V with the
   wires of the 79.55 um pitch), and the start-up bench's operating point at
   sf_cold did not converge.
4. Drawn and extracted: the third with the slots in the lower channels left
   out, so the pitch is 79.95 um and OUT1 carries 8.4 fF of wiring: 1.37 LSB
   in the scratch copy at 300 mV. In the clean-clone CI run of commit
   2b7c5a9 the conversion at tt read 1.328 LSB at 300 mV (words 70 and 671)
   and 1.293 LSB at 270 mV, and every corner stayed within 1.293 LSB.

The fourth is the design now. It costs noise (324.7 uV at sf_cold and 70 C
against 264.0 uV before), headroom at fs_hot and V_AZ 0.80 V (16.4 against
21.3 mV) and area (the pixel pitch is 79.95 um against 79.55 um), and halves
the conversion gain (0.52 uV/e- at tt). At 300 mV the error is one code's
rounding from the row, so a level whose rounding falls the other way could
read about 2.3 LSB; levels other than 30, 150, 270 and 300 mV were not run.

Model bench stopped at 79.95 um
-------------------------------

In the CI run of commit 2b7c5a9 the model bench's noise transient at sf_cold
and 0 C stopped 0.8 us in with a timestep too small that ngspice named on
IMON, so model_agreement had no figure there. The same deck ran with the
column wires of 79.55, 80.0 and 81.75 um pitches, and stopped only at 79.95
um. The column wires now take 80.0 um, the drawn 79.95 um rounded up (32.0 mm
either way at the stated precision), and the model bench passed at every
corner (1.14 to 2.45 %), as did the start-up, noise, headroom and auto-zero
benches (``signoff sim`` on this tree). The cause of the stop was not traced.

Pixel core never checked as one block
-------------------------------------

The pixel core was the comparator and the second stage placed 2 um apart.
Its top cell drew no run for OUT1, VDD or VSS and labelled no port, so no
configuration could check or extract it, and the benches joined the two
leaves' extractions through the SPICE level with nothing for the runs
between them. Each leaf passed DRC, LVS and extraction in its own
configuration, and that was all that sign-off checked.
``signoff/pixel_core.toml`` now checks the core as one cell; it failed on the
core as it was, with no value for its DC gain row. The second stage is now
mirrored so that its OUT1, VDD and VSS straps face the comparator's, and the
top cell draws OUT1 as 7 um of metal4, VDD in metal3 and VSS in metal4, with
every port labelled on a drawn shape. The core passes DRC and LVS, and its
extraction gives OUT1 10.6 fF of wiring against 10.0 fF in the two leaves
apart. The benches take the extracted core. The estimated runs to the latch
bank moved to the pixel level, where the mirrored stage shortened OUT2's from
26.0 to 10.3 um (5.2 to 2.1 fF) and VBN_SS's from 11.5 to 6.5 um (2.3 to
1.3 fF). In the clean-clone CI run of commit cd242c3 every row held. The
conversion at tt read the same words as the CI run of commit 2b7c5a9 at 270
and 300 mV (1.293 and 1.328 LSB), and two runs read one code more: ss_cold at
270 mV (2.291 against 1.265 LSB, within its 4 LSB limit) and trim code 31 at
270 mV (1.293 against 0.293 LSB).

Headroom bench copied the pair's old size
-----------------------------------------

The headroom bench reads M1's and M2's saturation voltages from copies held
at their terminal voltages. When the pair became 0.3/1 (see "CDS error at a
gain of 1") the copies stayed 0.5/2, so the margin was that of a longer
device. They are now 0.3/1; the margin at fs_hot with V_AZ at 0.80 V reads
16.8 mV against 16.4 mV, and 146.3 against 144.3 mV at ss_cold
(``signoff sim`` on this tree).

Latch bank NMOS more than 20 um from a tie
------------------------------------------

The trip buffer's NMOS row in the drawn bank runs 42 um between its end ties,
so the second sink's far end and the next device lay up to 21.5 um from a
substrate tie (LU.b). The kit's deck that ``signoff run`` uses flags only an
N+ area with no part within 20 um, so the bank passed its DRC. A third tie now
sits on the row's VSS track above the middle of the second sink, where the
channel holds no other wire, and the bank keeps its size.

Trip threshold sweep stopping at tt and trim code 31
----------------------------------------------------

With the third tie in the bank (see "Latch bank NMOS more than 20 um from a
tie"), whose extraction moved some wiring capacitances by under 0.01 fF, the
threshold sweep at tt and trim code 31 stopped with a timestep too small on
IMON at the buffer's edge; with the bank before the tie it read 872.6 mV. The
sweep deck alone, run at the five corners and trim codes 0 to 31 in steps of
4 with code 31, stopped in 2 of 45 runs, and each of seven other option sets
(reltol 1e-5, a 0.5 us largest step, xmu 0.3, itl4 50 and 100, the channel
deck's options, gear of order 2) stopped in 1 or 2, the reltol 1e-5 set at
other corners and codes than the deck's. The channel bench now runs a stopped
sweep once more at reltol 1e-5 and fails on a second stop. At tt and code 31
that run read 872.4 mV.
