# Guapix

Guapix is a trimmed bias and in-pixel comparator macro for the pixel-parallel
single-slope ADC of a global-shutter eye-tracking sensor, on IHP SG13G2 with
sg13_lv devices. One macro holds a 250 nA beta-multiplier reference with a
5-bit resistor trim, a distribution that biases a column of 400 pixels, and
the pixel circuit. The pixel reads its floating diffusion (FD) directly into a
subthreshold comparator, limits the noise bandwidth with a cap_cmim load on a
common-source second stage, and stores the 10-bit Gray count of each trip in a
20-bit latch bank. A conversion sequencer in SystemVerilog runs each
conversion and drives the Gray counter.

The distribution mirrors the master current so that 250 nA of master gives
25 nA tails and 12.5 nA second-stage sinks, and the IMON pad, a copy of ten
tails, then reads the master and the tails alike. Each pixel tail is a 4/1
device over a 1/10 leaf, both gated by VBN_TAIL, so the tail holds its current
while the pair's common source follows FD over the 300 mV swing. The second
stage's PMOS has the W/L of the mirror's diode, so it switches where the
mirror node sits and the input pair stays saturated at the trip. The latch
bank senses OUT2 with a PMOS input biased from VBN_SS, which switches 0.18 to
0.35 V below VDD over the corners and draws a few nA. FD carries a 14 x 14 um
cap_cmim (about 295 fF), so the conversion gain is about 0.52 uV/e- on the
extracted core.

The datasheet, `doc/datasheet.rst`, is the guide for integrating the macro. It
gives the pins, the conversion's timing rules, the trim procedure, every
figure with the run that made it, and the plots.

```
 TRIM[4:0] EN          RAMP (2161 V/s)                    GRAY[9:0] (4.32 MHz)
    |       |               |                                   |
 +--v-------v--+ VBP  +-----------+ VBN_TAIL +------------+ OUT1 +--------------+ OUT2 +------------+
 | bias_ref    |----->| bias_dist |--------->| comparator |----->| second_stage |----->| latch_bank |--> RBL[19:0]
 | 250 nA rppd | VBPC | cascoded  | VBN_SS --+------------+----->| PMOS CS, C_BL|      | 2 x 10 bit |
 +-------------+      +-----+-----+           FD ^    ^ AZ       +--------------+      +--^-----^---+
                            | IMON (pad)         |                               WEN_RST/SIG  RSEL
```

## Pins

| Pin | Block | Direction | Driven by |
|---|---|---|---|
| VDD, VSS | every block | supply, 1.08 to 1.32 V | the supply pads |
| EN | bias_ref, bias_dist | in, static, high enables | a static control line |
| TRIM4 .. TRIM0 | bias_ref | in, static binary code (TRIM4 the MSB) | the trim register |
| IMON | bias_dist | out, sinks 250 nA when trimmed, held at 0.6 V when read | the test pad |
| VBN_TAIL, VBN_SS | bias_dist to the pixels | out, tail and sink gate bias | bias_dist, along the column |
| FD | comparator | in/out, V_AZ (0.76 to 0.80 V) less the signal step | the photodiode's transfer gate |
| RAMP | comparator | in, 2161 V/s from the window's top | the ramp generator |
| AZ | comparator | in, high closes the auto-zero switch | the sequencer, through the column driver |
| TG | outside the macro | in, high transfers the charge to FD | the sequencer |
| WEN_RST, WEN_SIG | latch_bank | in, high opens a bank | the sequencer, through the column driver |
| GRAY9 .. GRAY0 | latch_bank | in, Gray count at 4.32 MHz | the Gray counter, through the column driver |
| RSEL | latch_bank | in, high reads the bank | the sequencer, through the column driver |
| RBL19 .. RBL0 | latch_bank | in/out, pre-charged, a stored 1 pulls low | the bank, sensed by the column read-out |

OUT1 (comparator to second stage), OUT2 (second stage to latch bank) and VBP
and VBPC (reference to distribution) are internal. RBL9 .. RBL0 hold the
reset word and RBL19 .. RBL10 the signal word, each with its LSB at the lower
number.

## The conversion

The sequencer (`rtl/sequencer.sv`) runs on the 4.32 MHz count clock and starts
a conversion on a start pulse. Its outputs are registered, and it reads
nothing from the analog side.

| Phase | Cycles | What happens |
|---|---|---|
| Pixel reset | 19 | AZ and TG closed, FD and the photodiode at V_AZ |
| Auto-zero | 3 | TG open, AZ still closed |
| Ramp step | 2 + 24 | AZ opens, then RAMP steps to the reset window's top and OUT2 resets through the sink |
| Reset window | 2 + 128 | the first count (0) is on the bus one cycle before WEN_RST rises, RAMP falls for 128 codes, the counter stops on the last code and WEN_RST falls during it |
| Recovery | 1 + 32 | RAMP returns to the top and the comparator recovers |
| Transfer | 5 | TG pulses, FD falls by the signal step |
| Hold | 8 + skipped codes | RAMP at the top and the bus still, for as long as the signal ramp would take to reach the window |
| Signal window | 2 + 128 | the counter is preset to the window's first code, WEN_SIG rises and RAMP falls for 128 codes, WEN_SIG falls during the last code |
| Read | 5 | the read lines are released and RSEL rises one cycle later |

Two minimum intervals hold at the slowest corner: 26 cycles (6.0 us) from
RAMP's step to WEN_RST rising, because OUT2 takes 2.7 to 3.5 us to reset, and
32 cycles (7.4 us) from the reset window's end to the transfer, because FD
must be settled when its rest step is sampled. The first count stays on the
bus one cycle (231.5 ns) after WEN rises, and each WEN falls before RAMP
returns or the bus changes, so a bank never reopens on its own word.

## The read-out

The read-out (`rtl/readout.sv`) samples the read lines once, on the first
clock edge after RSEL rises, decodes both Gray words to binary and registers
them with their difference. VALID is high for one cycle, two edges after RSEL
rises. The signal window's first code is taken from the sequencer's preset,
which holds it through the read. signal_first must be at most 896, so that the
signal window ends at code 1023. `rtl/conversion_logic.sv` holds the
sequencer, the Gray counter and the read-out, and is the block that the flow
takes.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| rbl | in | 20 | read lines, low for a stored 1 (bits 0 to 9 the reset word, 10 to 19 the signal word) |
| reset_code, signal_code | out | 10 | binary words |
| cds_code | out | 11 | signal minus reset, two's complement |
| under_range, over_range | out | 1 | range flags |
| valid | out | 1 | one-cycle strobe with new words |

| Flag | Set when | Because |
|---|---|---|
| under_range | the reset word is 0, or the signal word is at most signal_first | the ramp started below FD and the bank stored the window's first count |
| over_range | the reset word is 127, or the signal word is at least signal_first + 127 | the ramp never reached FD and the bank stored the window's last count |

A trip that falls exactly on a first or last count is flagged too, because
the bank stores the same word.

## Results

Every figure in the table comes from the clean-clone CI run of commit cd242c3
(`bash .ci/run`, 53.5 minutes on 8 cores), behind the production trim
procedure, where every configuration ended SIGNOFF PASS. The pixel core is
simulated as extracted from its drawn cell, with the runs between its
leaves, the latch bank as extracted from its own layout, and the reference
and the distribution from their schematics. The noise figures are estimates
from `.noise` at the trip point, with FD at the reset level and 300 mV below,
the larger reported. Against the CI run of commit 2b7c5a9, made before the
core's runs were drawn, two channel figures moved by one code: 2.291 against
1.265 LSB at ss_cold and 270 mV (words 82/624), and 1.293 against 0.293 LSB
at trim code 31 and 270 mV (words 69/610 against 69/609).

| Row (specification limit) | Figure | Corners | Run |
|---|---|---|---|
| CDS code error at typical (2 LSB) | 0.033, 0.163 and 1.293 LSB at 30, 150 and 270 mV | tt | channel bench, extracted core and bank |
| CDS code error at typical at the end of the swing (project row, 2 LSB) | 1.328 LSB at 300 mV | tt | channel bench, extracted core and bank |
| CDS code error at every corner (4 LSB) | 0.033 to 2.291 LSB (ss_cold, 270 mV, the largest) | every corner | channel bench, extracted core and bank |
| CDS code error at trim codes 0 and 31 (4 LSB) | code 0: 0.034, 0.167 and 1.297 LSB; code 31: 0.033, 0.163 and 1.293 LSB | tt | channel bench, extracted core and bank |
| Noise after CDS at 70 C (500 uV) | 305.2 to 320.6 uV, t_d 2.24 to 2.35 us | every corner | noise bench, extracted core, estimate |
| Noise at 27 C (stretch, 350 uV) | 281.9 to 299.1 uV | every corner | noise bench, extracted core, estimate |
| Tail current at 27 C, FD at V_AZ and 300 mV below (23 to 27 nA) | 24.36 to 24.75 nA | every corner | tail bench, extracted core |
| Tail current at 0 and 70 C (stretch, 20 to 31 nA) | 22.09 to 29.85 nA | every corner | tail bench, extracted core |
| Tail current sigma (8 %) | 2.30 to 3.35 % over 16 comparators, 5 seeds | tt | tail_mismatch bench |
| Reference start-up error 100 us after the ramp (2 %) | at most 0.00007 % | every corner | startup bench, schematic bias |
| Pixel power (100 nW) | 84.3, 65.1 and 56.3 nW at 30, 150 and 270 mV, each the mean over one conversion run of 100.6, 156.1 and 211.7 us as if run back to back, with the other banks lumped (a real column drew more, see below) | tt | channel bench, extracted core and bank |
| Master and distribution power (2.5 uW) | 1.27 uW | tt | channel bench, schematic bias |
| Input pair saturation margin (0 mV) | 146.3 mV at ss_cold; 51.2 and 16.8 mV at fs_hot with V_AZ 0.76 and 0.80 V (project row) | ss_cold, fs_hot | headroom bench, extracted core |
| Auto-zero loop phase margin (45 deg) | 84.0 to 90.2 deg; 77.4 deg at ss_cold with FD 30 mV above V_AZ (project row) | every corner | az_loop bench, extracted core |
| Latch bank bit errors (0) and bits read (80) | 0 errors, 120 bits | every corner | latch_pattern bench, extracted bank |
| Trip buffer threshold over OUT2's kick after each WEN rise (project row, 0 mV) | 666.3 to 1028.0 mV (thresholds 675.1 to 1111.6 mV) | every corner | channel bench, extracted core and bank |
| Under-range reset word, over-range signal word (project rows) | reset word 0 (first count) and signal word 227 (last count of a window from code 100), each bank holding the previous word 682 first | tt | channel bench with range_case = 1, extracted core and bank |
| Logic checks, failures and unknown outputs after reset (at least 100, 0, 0) | 127,999 checks, 0 failures, 0 unknowns | tt | logic bench, Icarus |
| Noise model against the `.noise` estimate (20 %) | 1.3 to 2.7 % (model 274.2 to 315.7 uV against 278.7 to 318.4 uV) | every corner at its own temperature | model bench, model against the extracted core |
| Flow: setup and hold slack at the slow and fast Liberty corners with a 5 % derate (at least 0 ns), derate (at least 5 %), route violations (0) | setup 159.80 ns, hold 0.138 ns (fast corner), derate 5 %, 0 violations | Liberty slow and fast | flow bench, stock OpenROAD flow |

The pixel draws a steady current plus a fixed energy for each conversion,
most of it while a bank is open and follows the count bus, so shorter
conversions run back to back draw more. The channel bench averages the
pixel's supply current from the start of its run to the read, 85.0 us plus
one count period (231.5 ns) for each code that the sequencer skips before the
signal window. The shortest run, at 30 mV with the signal window from code
67, holds 100 nW at tt. The three tt figures fit 30.8 nW plus 5.37 pJ a
conversion within 0.1 nW. The averaging spans and figures come from the
clean-clone CI run of commit cd242c3. The
charge that the column's drivers put into the
pixel's bus inputs belongs to the drivers and is not in the figure.

The channel bench lumps the other 399 banks' bus inputs as plain inverters
with a fitted load. One conversion at tt and 30 mV with the other 399 pixels
as full pixels, their latch banks included (`make real-column` on commit
9790613, the earlier core), drew 93.7 nW over 102.2 us with the signal window
from code 74, against 85.8 nW over the same span with the lumped column. That
is 0.81 pJ more a conversion, and its cause was not traced by a run. With
that energy added to the present fit, back-to-back conversions at tt in a
real column exceed 100 nW when they are shorter than about 89 us, which is a
signal window starting below code 19. This limit is an estimate from the fit, not a run. The same run
stored the words 78 and 139 (CDS error 0.864 LSB) in 1,693 CPU s.

The pixel draws up to 205.5 nW at ff_hot (30 mV) and 93.5 nW at tt with trim
code 31 (30 mV), both with the lumped column. Neither is a row, but the second
is near the typical limit, and the real column's 0.81 pJ would take it to
about 101.6 nW (an estimate). In the CI run of commit 11d110d the drawn bank raised the pixel's
power at tt and 150 mV from 57.9 nW with its schematic to 66.0 nW, and it
moved some stored words by one code, giving the same CDS code or one code
more or less in the runs compared (tt at 30 and 150 mV, ss_cold and ff_hot
at 270 mV).

At every corner the stored words are the bus codes at which their banks
closed, the steps at rest lie within the bench's 1 % of their levels, and FD
drifts at most 1.9 uV/us before a rest sample (ff_hot). FD droops by at most 0.12 LSB over the
hold (ff_hot). The conversion gain, FD's step over the charge that
the bench's photodiode injects, is 0.516 uV/e- at tt, 0.471 at ss_cold and
0.571 at ff_hot (cap_cmim at its wcs and bcs corners). The master current lies
between 245.9 and 250.6 nA at 27 C with the pad trimmed to 250 nA, and each
sink carries 12.3 to 12.5 nA (tail bench, CI run of commit a1d1429).

FD sampled where OUT2 crosses VDD/2 is not a steady figure, because OUT2's
own edge kicks FD there. The step at the trips over the step at rest reads
1.0030 at tt and 270 mV, but 0.81 at tt and 150 mV and between 0.014 and
0.66 at ff_hot, and at ff_hot the trip sample moved by 6.3 mV with a
tighter reltol. gain_ratio and cds_trip_error_lsb are printed beside the CDS error
for that reason only.

Every block is drawn. The comparator and the second stage are drawn in
`layout/pixel_core.tcl`, the latch bank in `layout/latch_bank.tcl` and the
reference and the distribution in `layout/bias.tcl`, all with the procedures
of `layout/draw.tcl`. Each passes DRC and LVS in its own configuration of
kind analog, where its own row is simulated on its extracted netlist:

| Block | Configuration | Size (um) | Row on the extracted block |
|---|---|---|---|
| comparator | `signoff/comparator.toml` | 27.69 x 20.88 | DC gain at the second stage's switching point |
| second_stage | `signoff/second_stage.toml` | 21.25 x 7.83 | DC rows of the second stage |
| pixel_core | `signoff/pixel_core.toml` | 50.94 x 20.88 | DC gain from RAMP to OUT2 at the trip, at least 1200 V/V |
| latch_bank | `signoff/latch_bank.toml` | 46.50 x 58.07 | latch pattern, 0 bit errors of 120 at every corner |
| bias_ref | `signoff/bias_ref.toml` | 98.90 x 130.31 | start-up error at 100 us, at most 6.2e-5 % |
| bias_dist | `signoff/bias_dist.toml` | 97.01 x 109.66 | tail current from an exact 250 nA master, 25.25 to 25.83 nA |

The pixel core (`pixel_core`) is the comparator and the second stage in one
top cell, with the second stage mirrored so that its OUT1, VDD and VSS
straps face the comparator's. Its top cell draws the runs between them: OUT1
as 7 um of metal4, VDD in metal3 and VSS in metal4, with every port labelled
on a drawn shape. It passes DRC and LVS against `spice/pixel_core.spice`,
and the benches that take the core (channel, noise, headroom, az_loop,
model) simulate its extracted netlist, runs included. Magic's extraction in
`signoff run` gives OUT1 10.6 fF of wiring in the core, against 10.0 fF in
the comparator and the second stage extracted apart.

`make layout` also places the whole pixel (`layout/pixel.py`): the pixel
core above the latch bank, 50.94 x 79.95 um (4,072 um2). This placed pixel
is an unrouted placement that gives the area only: it draws no run between
the core and the bank, and no configuration checks or extracts it. Its
pitch along the column, 79.95 um, is the checked core's height and the
checked bank's height with a 1 um gap, so every column wire in the benches
is 32.0 mm (80.0 um a pixel). The runs from the core to the bank are
estimates in `spice/pixel.spice` (`core_bank_runs`), at 0.2 fF/um from the
shortest run between the two cells' ports: 2.1 fF on OUT2 (10.3 um) and
1.3 fF on VBN_SS (6.5 um).

`signoff/guapix.toml` simulates the pixel core and the latch bank as
extracted, but still takes the reference and the distribution
from their schematics. Their extracted netlists make every channel solve
about 1.8 times as costly, and a whole conversion on them did not finish
within the bench's guard. This is listed in `signoff/pending`.

![Placed pixel, 50.94 x 79.95 um](doc/pixel.png)

## The channel bench

The channel bench runs one whole conversion on transistors: the bias from its
schematics, the pixel core as extracted from its drawn cell, the latch bank as extracted from its own layout, the measured pixel at the far end of the column,
and a column-equivalent pixel (the other 399 pixels, every device at m = 399)
on the same lines. At the placed pixel's 79.95 um pitch every column wire is
32.0 mm: 5.76 kohm and 6.40 pF for a 0.5 um Metal2 signal line, 22.0 ohm and
3.62 pF for a 16 um TopMetal2 supply strap. The column's 399 trip buffers are
built from a copy of the trip buffer's schematic (`trip_buffer`). The column-equivalent pixel
draws the other banks' charge on each count edge and their idle current, from
a characterisation of one bank (`make bank-supply`).

Each run first runs the sequencer and the counter in Icarus and replays their
outputs (AZ, TG, WEN_RST, WEN_SIG, RSEL, the read pre-charge and GRAY[9:0]) as
PWL sources, each through 300 ohm with a 1 ns linear edge, the model of the
column's drivers. RAMP comes from a 1 kohm source whose corners follow the
sequencer's ramp strobes. A locate run with the bus held still finds the reset
trip and FD's step for a nominal photodiode charge. The charge is then scaled
so that FD's step at rest is the row's level, and the signal window is placed
on the expected trip. The conversion run fails when:

- the step at rest misses the level by more than 1 %,
- FD drifts more than 20 uV/us in the microsecond before either rest sample,
- a stored word is neither the bus code at the instant its bank closed (its
  EN falling) nor that code's neighbour,
- a trip lies outside codes 8 to 120 of its window.

The run at tt and 30 mV also converts a range frame after its own frame
(`--range-with tt:30`): the reset window starts 20 mV below V_AZ, the signal
window starts at code 100 and stays above FD, and both banks hold the word 682
first. The under_range and over_range rows read its words. `signoff sim
signoff/guapix.toml channel --corner tt --at step_mv=30` gave 0 and 127 there,
with the frame's own figures as in CI, in 2,412 CPU s.

The conversion and the trip-threshold sweep take the trapezoidal rule in
place of the configuration's gear, with `chgtol=1e-16` and `trtol=1`, because
those tolerances keep the held bits from jumping in the simulator. The rule
saves about a quarter of the timepoints with the same words (the channel run
time notes, "Integration rule and tolerances").

The CDS error is the code difference less the step at rest, in LSB, with no
gain applied: the LSB is the ramp's 2161 V/s times the bench's count period
of 231.5 ns, 0.50027 mV, printed as lsb_uv. The step at rest is FD sampled
0.1 us before the transfer pulse and 2 us after it, both with RAMP at the top,
so FD's droop over the hold counts as error. The error against the step at
the trips (cds_trip_error_lsb) and the ratio of the two steps (gain_ratio) are
printed beside it. The kick margin is the trip buffer's threshold, from a slow
sweep of OUT2 into the bank with WEN_RST high at the run's corner and trim
code, less OUT2's peak from each WEN rise to the next bus edge. A sweep that
stops with a timestep too small runs once more at reltol 1e-5, and the bench's
log says so; a second stop fails the run.

## Runs outside CI

Every run in this section except the layout pictures was made on the core as it was before C_FD grew to 14 x 14 um, the
pair shrank to 0.3/1, the second stage's PMOS to 0.3/1.2 and OUT1 was spaced
from its neighbours, and has not been repeated since. Its figures are those
of that earlier core.

`make mismatch` ran the channel at tt and 150 mV on the extracted core with
mismatch seeds 1, 2 and 3, while the channel deck still set `chgtol=3e-16`. The
CDS error was 0.326, 1.324 and 1.326 LSB (words 80 and 381, 78 and 380, 78 and
380), against the 2 LSB of the typical corner, with gain ratios of 1.0026 to
1.0029 and 568 to 692 CPU s a run.

`make channel-reltol` ran the channel at ff_hot and 270 mV with reltol at 1e-5
instead of 1e-4, with the deck's earlier `chgtol=3e-16`. It stored the same
words (66 and 608) and gave a CDS error of 0.771 LSB, in 1,093 CPU s. FD
sampled at the signal trip moved by 6.3 mV, so gain_ratio and
cds_trip_error_lsb at ff_hot depend on the timestep (design failure notes,
"Step at the trips under a tighter reltol").

`make bank-supply` characterises one latch bank for the column-equivalent
pixel. On the extracted bank it gave 6.93 fC a count edge with the bank open
and 0.03 fC closed at tt, 9.56 and 0.43 fC at ff_hot, and 0.64 and 22.7 nA
idle (the schematic gave 1.96, 0.02, 4.56 and 0.38 fC, 0.60 and 23.0 nA).
The open bank's charge grew with the wiring of each bit's latch nodes.

`signoff run signoff/latch_bank.toml` signs off the drawn bank, 46.50 x
58.07 um (2,700 um2). DRC and LVS are clean. The kit's deck flags an N+ area
under LU.b only when no part of it lies within 20 um of a substrate tie; the
bank's longest NMOS row, the trip buffer's, also has a tie above its middle,
so that every part of it is within 20 um of one. On the extracted bank the
latch pattern read 120 bits with no error and no enable dip at all five
corners. One conversion at tt and 150 mV on the extracted bank (`signoff sim
bench/conversion.toml conversion --corner tt --samples 0 --at step_mv=150`)
gave a trip threshold of 880.3 mV at trim code 16 but did not finish within
the bench's 30-minute guard on a shared machine, where the schematic bank's
conversions took 568 to 870 CPU s. The channel rows have not yet been run on
the drawn bank.

`make noise-transient` ran again at tt and 27 C with the bias and the bank
extracted (trim code 16). Thirty seeded conversions of a 127.1 mV step spread
the CDS difference by 190.9 uV rms (95 % interval 152.0 to 256.7 uV) against
a `.noise` estimate of 234.0 uV at that step's bias, a ratio of 0.82, with the
sources fitted to the input density within 0.21 dB. The earlier run, before
the distribution and the column wires were resized, gave 252.2 uV against
264.5 uV.

`make crossings` ran again on the drawn blocks. The first two crossings
(ss_cold_fastpass, ff_hot_low) took the bias and the bank extracted, the
other three their schematics (the configuration was switched back while the
runs went on). Every row was met at every crossing except the tail row of
27 C at the crossings of 0 and 70 C, which holds only at 27 C (22.18, 29.18
and 22.39 nA, inside the 20 to 31 nA of the stretch row). `doc/crossings.rst`
keeps the earlier tables.

One conversion each with the present channel bench (`signoff sim
bench/conversion.toml conversion --samples 0`, the core extracted, the bias
and the bank from their schematics) gave at tt and 150 mV a CDS error of
0.326 LSB (words 77 and 378) and a pixel power of 57.9 nW in 1,766 CPU s, and
at ff_hot and 270 mV 0.757 LSB (words 57 and 599) and 129.2 nW in 1,659 CPU s.
The same run at ss_cold and 270 mV passed the bench's former 30-minute guard
on a loaded machine, so the guard is now 60 minutes.

`make linearity` ran the model bench at every corner on the tree of commit
87318cf, on the earlier core (114 to 158 CPU s a run) and wrote the model's records into
`doc/linearity/`. Over the whole 300 mV swing in 0.5 mV steps, the largest CDS
error is 1.66 LSB at tt, 1.87 at ss_cold, 0.70 at ff_hot, 1.78 at sf_cold and
1.23 at fs_hot. It comes mostly from the change of t_d over the swing, which
the model makes larger than the channel bench measures at tt, sf_cold and
fs_hot. The datasheet gives the model's figures.

`make plots` drew the datasheet's plots. Its waveform run of the channel at
tt and 150 mV stored the CI run's words and figures. It shows each count edge
kicking FD by 30 to 45 mV and RAMP by about 17 mV at the far end for about
7 ns during both windows. The cause was not traced by a run. The stored words
are the bus codes at which the banks closed at every corner.

Four planted faults, each a patch in `tests/faults/` that signoff applies to
a copy, were caught in the CI run of commit a1d1429:

| Fault | Row that catches it | Figure under the fault |
|---|---|---|
| the pixel tail's leaf drawn short | tail_current | 31.6 to 38.5 nA at 27 C, every corner outside 23 to 27 nA |
| the comparator's mirror loads drawn at 0.13 um instead of 2 um | noise | 461.7 to 553.4 uV at 70 C, three corners over 500 uV |
| the sequencer holding WEN_RST | logic_failures | 8,316 failures |
| a drain via missing in the second stage's layout | LVS of `signoff/second_stage.toml` | 6 nets in the layout against 5 in the schematic, OUT2 short of a PMOS drain |

Rows not met, and the parts not built yet, are listed in `signoff/pending`.

## Using it

| Command | What it does |
|---|---|
| `make` | netlists the five schematics into `build/cells/` and compiles the sequencer's schedule run for Icarus |
| `make layout` | draws every block in batch Magic into `build/layout/` and places the whole pixel, printing its size and the runs between its leaves |
| `make picture` | renders `doc/pixel.png` from the placed pixel |
| `make channel` | runs one conversion at tt and 150 mV behind the trim procedure and prints its codes, step, error and CPU time |
| `make mismatch` | runs that conversion with three fixed mismatch seeds |
| `make real-column` | runs one conversion at tt and 30 mV with the other 399 pixels as full pixels, their latch banks included |
| `make channel-reltol` | runs the conversion at ff_hot and 270 mV with reltol at 1e-5 |
| `make bank-supply` | characterises one latch bank's supply charge per count edge at tt and ff_hot |
| `make noise-transient` | checks the noise estimate with 30 seeded transient-noise conversions at tt |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (see `doc/crossings.rst`) |
| `make flow` | takes the sequencer, read-out and Gray counter through the stock OpenROAD flow and prints the flow rows' figures |
| `make linearity` | runs the model bench at every corner and writes the model's CDS record over the whole swing and its noise sweeps into `doc/linearity/` |
| `make plots` | runs the datasheet's sweeps and draws its PNGs in `doc/` |
| `make check` | the test command: build, `pytest`, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make check` took 49 min 35 s on 8 cores in the clean-clone CI run of commit
dd39e1f, and 59 min 50 s in that of a1d1429, whose runs of the same decks took about
25 % more CPU time (46 min 52 s for
commit c0d0c09, before the model, the flow and the read-out). In the run of
dd39e1f the 21 channel runs took 704 to 870 CPU s each with the cores shared,
and the range-case run 700 s. The other benches took 2.6 to 3.8 (tail),
2.5 to 2.9 (startup), 6.6 to 7.7 (tail_mismatch), 11 to 17 (az_loop,
headroom), 38 to 49 (noise) and 114 to 119 (model) CPU s a run, the flow
212 CPU s (168 s of wall time) and the logic bench about a second. The fault
phase took 108 s. The 30-minute aim for CI is not met,
and this is listed in `signoff/pending`.

The project needs ngspice 45, xschem, Icarus Verilog, Magic, netgen, KLayout,
OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`,
the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and
matplotlib (for `make plots`),
and the `signoff` command, which is the project's sign-off. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`. `.ci/run` installs the Python
packages and the Debian packages it uses and then runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | the five leaf blocks as xschem schematics and symbols (the latch bank with its three sub-cells) |
| `spice/` | hand-written levels above them: bias, pixel core, pixel, column wires, column-equivalent pixel |
| `bench/` | plain ngspice decks, one for each bench, and the configurations of `make channel`, `make mismatch`, `make bank-supply`, `make noise-transient` and `make crossings` |
| `guapix/` | the trim procedure, the bench runner, the noise and error model and its bench, the channel, schedule, logic, flow and transient-noise measurements, the column-equivalent netlist and the datasheet's plots |
| `rtl/`, `tb/` | the conversion sequencer, the Gray counter, the read-out and the top that holds them, their self-checking testbenches, the reset test and the schedule run that the channel bench replays |
| `flow/` | the stock OpenROAD flow's configuration, constraints and hooks for the conversion logic |
| `layout/` | the Magic Tcl scripts of the pixel core, the latch bank and the bias, their shared procedures, the pixel placement and the render script |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest suites, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review table, the design failure notes, the crossing runs, the channel run-time notes and the layout picture |
