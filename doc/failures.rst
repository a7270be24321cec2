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
step, longer than the time before each write enable. C_BL is now 34 fF and the
common-source PMOS 0.3/10, which the ramp step turns off sooner. OUT2 resets in
at most 2.34 us.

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
10 fC, so the truncation-error control ignored those nodes and a held latch
could jump in one long timestep. The latch_pattern and channel benches set
``chgtol=1e-16``. The flips were a simulator artefact: they went away with
0.1 ns steps.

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

Open IMON pad
-------------

With the IMON pad open through 1 Tohm, the pad node was a floating drain and the
transient stopped with a timestep too small on IMON. The open pad is now 1 Gohm
with the pad's own 1 pF.
