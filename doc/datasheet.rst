Guapix datasheet
================

Guapix is the per-pixel front end of a pixel-parallel single-slope ADC for a
global-shutter eye-tracking sensor, on IHP SG13G2 with sg13_lv devices. One
macro holds a trimmed 250 nA master reference, a distribution that biases one
column of 400 pixels, and the pixel circuit. The ramp generator, the column
drivers and pre-charge, and the photodiode are outside the macro, and you
supply them.

The pixel reads its floating diffusion (FD) directly into a subthreshold
comparator, with no source follower. A common-source second stage with a
cap_cmim load on its output limits the noise bandwidth, and a 20-bit latch
bank stores the 10-bit Gray count at which each of the two ramps (reset and
signal) trips the comparator. The CDS code is the binary signal word minus the
binary reset word.

The macro contains five leaf blocks:

- ``bias_ref``, a subthreshold beta multiplier at 250 nA on rppd, with a
  start-up branch and a 5-bit binary trim of its resistor;
- ``bias_dist``, a cascoded distribution that sets VBN_TAIL for 25 nA pixel
  tails and VBN_SS for 12.5 nA second-stage sinks, and sinks a copy of ten
  tails from the IMON pad;
- ``comparator``, an NMOS pair (FD on M1, RAMP on M2) with a PMOS mirror load,
  an auto-zero switch from FD to OUT1 and a 14 x 14 um cap_cmim (about
  295 fF) on FD;
- ``second_stage``, a PMOS common-source stage with its NMOS sink and the
  cap_cmim that sets the noise bandwidth;
- ``latch_bank``, a trip buffer with a PMOS input biased from VBN_SS,
  write-enable gating and 20 static latch bits with one read port each.

The comparator and the second stage form the pixel core, which is drawn in
Magic (``layout/pixel_core.tcl``) as one cell with the runs between them. The latch bank is drawn in Magic as one cell
(``layout/latch_bank.tcl``), and the bias is a schematic.
The conversion sequencer, the Gray counter and the CDS read-out (Gray to
binary decoding and range flags) are SystemVerilog in ``rtl/``, under the top
``conversion_logic``.

Pins
----

Levels are at the typical corner (1.2 V, 27 C) unless a range is given. VBN
levels are from the operating point of the tail bench's netlist at tt with
trim code 16. The supply range is 1.08 to 1.32 V over 0 to 70 C.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 34 32

   * - Pin
     - Block
     - Direction
     - Level or range
     - Driven by
   * - VDD, VSS
     - every block
     - supply
     - 1.08 to 1.32 V. Each column carries an 8 um TopMetal2 strap (20.4 ohm
       over 14.8 mm).
     - the supply pads
   * - EN
     - bias_ref, bias_dist
     - in
     - static logic level. High enables the bias. Low pulls VBN_TAIL and
       VBN_SS to VSS and opens the reference's resistor string.
     - a static control line (tied to VDD in every testbench)
   * - TRIM4 .. TRIM0
     - bias_ref
     - in
     - static logic levels, binary code 0 to 31 (TRIM4 is the MSB). A higher
       code gives a higher current. Code 16 is typical.
     - the trim register, set once per die
   * - IMON
     - bias_dist
     - out (current)
     - sinks a copy of ten tails, 250 nA when trimmed. Hold it at 0.6 V while
       you read it, and leave it open otherwise.
     - the test pad
   * - VBP, VBPC
     - bias_ref to bias_dist
     - internal
     - PMOS gate and cascode bias of the reference
     - bias_ref
   * - VBN_TAIL
     - bias_dist to comparator
     - out
     - about 0.196 V, NMOS gate bias of each 25 nA tail (a 4/1 device over a
       1/10 leaf)
     - bias_dist, along a 14.8 mm column line
   * - VBN_SS
     - bias_dist to second_stage, latch_bank
     - out
     - about 0.166 V, NMOS gate bias of each 12.5 nA sink and of the trip
       buffer's input
     - bias_dist, along a 14.8 mm column line
   * - FD
     - comparator
     - in/out
     - V_AZ plus the pair's offset after auto-zero (V_AZ is 0.76 to
       0.80 V), then falls by the signal step, at most 300 mV
     - the photodiode's transfer gate, and the auto-zero switch
   * - RAMP
     - comparator
     - in
     - steps to the window's top (V_AZ + 32 mV for the reset window) and
       falls at 2161 V/s, 0.50027 mV a count
     - the ramp generator (a 1 kohm source in the testbenches)
   * - AZ
     - comparator
     - in
     - logic level. High closes the auto-zero switch from FD to OUT1.
     - the sequencer, through the column driver
   * - TG
     - outside the macro
     - in
     - logic level. High transfers the photodiode's charge to FD.
     - the sequencer, to the photodiode's transfer gate
   * - OUT1
     - comparator to second_stage
     - internal
     - rests at V_AZ after auto-zero and falls at the trip
     - comparator
   * - OUT2
     - second_stage to latch_bank
     - internal
     - reset low through the sink after each ramp step, rises at the trip
     - second_stage
   * - WEN_RST, WEN_SIG
     - latch_bank
     - in
     - logic level. A bank is transparent while its WEN is high and OUT2 is
       low, and loads the bus once as WEN rises.
     - the sequencer, through the column driver
   * - GRAY9 .. GRAY0
     - latch_bank
     - in
     - Gray count at 4.32 MHz (231.5 ns a count), GRAY0 is the LSB
     - the Gray counter, through the column driver
   * - RSEL
     - latch_bank
     - in
     - logic level. High puts the stored bits on the read lines.
     - the sequencer, through the column driver
   * - RBL19 .. RBL0
     - latch_bank
     - in/out
     - pre-charged to VDD by the column. A stored 1 pulls its line low.
       RBL9 .. RBL0 hold the reset word and RBL19 .. RBL10 the signal word,
       each with its LSB at the lower number.
     - the latch bank, sensed by the column read-out

The testbenches model every column driver as 300 ohm with a 1 ns linear edge,
and every column line as a 14.8 mm, 0.5 um Metal2 wire (2.66 kohm, 2.96 pF).

Conversion
----------

The sequencer (``rtl/sequencer.sv``) runs on the 4.32 MHz count clock and
starts a conversion on a start pulse. Its outputs are registered, and it reads
nothing from the analog side. Each conversion runs auto-zero, a reset
conversion over a 128-code window, the charge transfer, a signal conversion
over a 128-code window and the read.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Phase
     - Cycles
     - What happens
   * - Pixel reset
     - 19
     - AZ and TG are high, so FD and the photodiode settle at V_AZ.
   * - Auto-zero
     - 3
     - TG falls and AZ stays high.
   * - Ramp step
     - 2 + 24
     - AZ falls, then RAMP steps to the reset window's top and OUT2 resets
       through the sink.
   * - Reset window
     - 2 + 128
     - The first count (0) is put on the bus one cycle before WEN_RST rises.
       RAMP falls for 128 codes, the counter stops on the last code and
       WEN_RST falls during it.
   * - Recovery
     - 1 + 32
     - RAMP returns to the top and the comparator recovers.
   * - Transfer
     - 5
     - TG pulses for 1.157 us and FD falls by the signal step.
   * - Hold
     - 8 + skipped codes
     - RAMP stays at the top and the bus stays still for as long as the signal
       ramp would take to reach the window.
   * - Signal window
     - 2 + 128
     - The counter is preset to the window's first code, WEN_SIG rises and
       RAMP falls for 128 codes. WEN_SIG falls during the last code.
   * - Read
     - 5
     - The read lines are released and RSEL rises one cycle later.

You must keep two minimum intervals, both set by the slowest corner:

- 26 cycles (6.0 us) from RAMP's step to WEN_RST rising, because OUT2 takes
  2.7 to 3.5 us to reset through the 12.5 nA sink, and a bank opened earlier
  stores the window's first code;
- 32 cycles (7.4 us) from the reset window's end to the transfer, because the
  comparator must have recovered from the reset trip and FD must be settled
  when its rest level is sampled.

The first count stays on the bus for one cycle (231.5 ns) after each WEN rises.
Each WEN must fall before RAMP returns to the top or the bus changes, so a
bank never reopens on its own word. Because a bank loads the bus once as its
WEN rises, an input below the reset window's start stores the window's first
count, and an input that the signal window never reaches stores its last
count. Gray coding limits a capture on a count edge to one of two adjacent
codes.

To read a pixel, pre-charge RBL19 .. RBL0, release them and raise RSEL. A
line below VDD/2 reads 1. The read-out (``rtl/readout.sv``) samples the lines
on the first clock edge after RSEL rises (231.5 ns), and the channel bench
senses them at that edge. Both words are Gray codes, so convert each to binary
before you subtract the reset word from the signal word. The read-out does
that for you and registers the result.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 60

   * - Port
     - Direction
     - Width
     - Meaning
   * - rbl
     - in
     - 20
     - read lines, low for a stored 1 (bits 0 to 9 the reset word, 10 to 19
       the signal word)
   * - reset_code, signal_code
     - out
     - 10
     - binary words
   * - cds_code
     - out
     - 11
     - signal word minus reset word, two's complement
   * - under_range
     - out
     - 1
     - the reset word is 0, or the signal word is at most the signal window's
       first code, so the ramp started below FD
   * - over_range
     - out
     - 1
     - the reset word is 127, or the signal word is at least the signal
       window's first code plus 127, so the ramp never reached FD
   * - valid
     - out
     - 1
     - high for one cycle, two clock edges after RSEL rises

The signal window's first code (signal_first) must be at most 896, so that
the window ends at code 1023. A trip that falls exactly on a window's first
or last count is flagged too, because the bank stores the same word.

In the product the signal ramp spans up to 1024 codes from the same top level.
The channel bench reproduces that mapping with its 128-code windows and holds
FD for the skipped codes before the signal window.

Trimming the bias
-----------------

Production sets each die once with one trim code. The trim procedure
(``guapix/trim.py``) reads the IMON pad at 27 C and 1.2 V with the pad held at
0.6 V through 1 kohm (``bench/trim.sp``). The pad sinks a copy of ten tails,
so 250 nA at the pad means 25 nA in every tail. To trim a die:

1. Set EN high and apply a code on TRIM4 .. TRIM0.
2. Read the current into IMON. The procedure takes the reading in amperes as
   text.
3. Search the five bits from the MSB down for the highest code that reads at
   most 250 nA.
4. Check that codes 0 and 31 bracket 250 nA, then compare the code with its
   two neighbours and move to a neighbour while it reads nearer to 250 nA.
5. Store the code and leave the pad open.

A search takes about six readings. At tt the pad reads 209.0 nA at code 0 and
307.9 nA at code 31 (``make plots``, trim deck on the tail bench's netlist),
and the procedure picks code 16. It picks 24 at ss_cold and 5 or 6 at ff_hot.

The procedure stops with an error, and no code is stored, when a reading is
missing, empty, not text or not a number, or lies outside 50 to 1,000 nA (an
open contact or a unit slip), when code 0 already reads above 250 nA or code
31 still reads below it, or when the neighbour walk does not settle.

Every testbench of a row that the specification sets after trim runs this
procedure on its own netlist and sample before it measures, unless the row
fixes a code (trim codes 0 and 31 for ``cds_error_trim``).

Performance
-----------

Every figure in the table comes from the clean-clone CI run of commit cd242c3
(``make check``, 53.5 minutes on 8 cores), behind the trim procedure, where
every configuration ended SIGNOFF PASS. In that run the pixel core was
simulated as extracted by Magic from its drawn cell, with the runs between
its leaves, the latch bank as extracted from its own layout (capacitance
only), and the reference and the distribution from their schematics. The
plots below come from earlier runs, which each names. Note that signoff's
own table writes "met on the schematic" for every row of this
configuration, although the netlist of every bench that lists the core
holds its Magic extraction.
The noise figures are estimates from ``.noise`` at the trip point, with FD at
the reset level and 300 mV below, the larger reported. The CDS rows give the
error at 30, 150 and 270 mV, and the project row at 300 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 10 10 10 10 8 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Status
     - Bench and source
   * - CDS error, typical (LSB)
     - 2
     - 0.033, 0.163, 1.293
     -
     -
     -
     -
     - met
     - channel, extracted core and bank
   * - CDS error, every corner (LSB)
     - 4
     - 0.033, 0.163, 1.293
     - 1.006, 1.173, 2.291
     - 0.035, 0.169, 1.289
     - 0.034, 0.165, 1.301
     - 0.033, 0.163, 0.295
     - met
     - channel, extracted core and bank
   * - CDS error at trim codes 0 and 31 (LSB)
     - 4
     - code 0: 0.034, 0.167, 1.297; code 31: 0.033, 0.163, 1.293
     -
     -
     -
     -
     - met
     - channel, extracted core and bank
   * - Pixel power (nW), means over conversions of 100.6, 156.1 and 211.7 us, other banks lumped (see Power)
     - 100
     - 84.3, 65.1, 56.3
     -
     -
     -
     -
     - met
     - channel, extracted core and bank
   * - Master and distribution power (uW)
     - 2.5
     - 1.27
     -
     -
     -
     -
     - met
     - channel, schematic bias
   * - Noise after CDS at 70 C (uV rms, estimate)
     - 500
     - 314.5
     - 320.6
     - 305.2
     - 317.3
     - 318.4
     - met
     - noise, extracted core
   * - Noise after CDS at 27 C (uV rms, estimate, stretch)
     - 350
     - 287.4
     - 299.1
     - 281.9
     - 295.8
     - 298.6
     - met
     - noise, extracted core
   * - Tail current at 27 C, FD at V_AZ and 300 mV below (nA)
     - 23 to 27
     - 24.59
     - 24.36
     - 24.75
     - 24.37
     - 24.36
     - met
     - tail, extracted core
   * - Tail current at 0 and 70 C, 27 C code (nA, stretch)
     - 20 to 31
     - 22.36, 28.93
     - 22.09, 28.78
     - 22.39, 29.85
     - 22.15, 28.67
     - 22.15, 28.79
     - met
     - tail, extracted core
   * - Tail current sigma over mean (%)
     - 8
     - 2.30 to 3.35 (5 seeds)
     -
     -
     -
     -
     - met
     - tail_mismatch, extracted core
   * - Reference start-up error 100 us after the ramp (%)
     - 2
     - 0.00002
     - 0.00003
     - 0.00006
     - 0.00006
     - 0.00007
     - met
     - startup, schematic bias
   * - Input pair saturation margin (mV)
     - 0
     -
     - 146.3
     -
     -
     -
     - met
     - headroom, extracted core
   * - Auto-zero loop phase margin (deg)
     - 45
     - 89.8
     - 84.0
     - 90.1
     - 87.1
     - 90.2
     - met
     - az_loop, extracted core
   * - Latch bank bits read wrong, bits read
     - 0, at least 80
     - 0, 120
     - 0, 120
     - 0, 120
     - 0, 120
     - 0, 120
     - met
     - latch_pattern, extracted bank
   * - Logic bench failures, checks, unknowns after reset
     - 0, at least 100, 0
     - 0, 127,999, 0
     -
     -
     -
     -
     - met
     - logic, Icarus RTL (sequencer, Gray counter and read-out)
   * - Noise model against the noise estimate (%)
     - 20
     - 1.3
     - 1.8
     - 1.5
     - 2.7
     - 1.7
     - met
     - model bench, model against the ``.noise`` estimate on the extracted
       core
   * - Flow setup and hold slack (ns), derate (%), route violations
     - 0, 0, 5, 0
     - 159.80, 0.138, 5, 0
     -
     -
     -
     -
     - met
     - flow, stock OpenROAD flow at the slow and fast Liberty corners
   * - Saturation margin at V_AZ 0.76 and 0.80 V (mV, project row)
     - 0
     -
     -
     -
     -
     - 51.2, 16.8
     - met
     - headroom, extracted core
   * - Auto-zero phase margin with FD 30 mV above V_AZ (deg, project row)
     - 45
     -
     - 77.4
     -
     -
     -
     - met
     - az_loop, extracted core
   * - Trip buffer threshold over OUT2's kick (mV, project row)
     - 0
     - 850.8 to 853.2
     - 666.3 to 667.6
     - 1,018.0 to 1,028.0
     - 767.5 to 769.1
     - 731.4 to 734.0
     - met
     - channel, extracted core
   * - Under-range reset word, over-range signal word (project rows)
     - 0, 127
     - 0, 127
     -
     -
     -
     -
     - met
     - channel (range_case = 1), extracted core
   * - CDS error at 300 mV, typical (LSB, project row)
     - 2
     - 1.328
     -
     -
     -
     -
     - met
     - channel, extracted core and bank

The over-range figure is the signal word less the window's first code, so 127
is the word 227 from a window starting at code 100. Both banks held the word
682 before that run.

The CDS error is the code difference less the FD step at rest, in LSB, with
no gain applied. The LSB is the ramp's 2161 V/s times the bench's count period
of 231.5 ns, 0.50027 mV, and every channel run prints it as ``lsb_uv``. The
step at rest is FD sampled 0.1 us before the transfer pulse and 2 us after it,
both with RAMP at the top, so FD's droop over the hold counts as error.

Conversion gain and noise in electrons
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversion gain is FD's step at rest over the charge that the channel
bench's photodiode injects, from the 150 mV channel run of each corner in the
same CI run. It follows the cap_cmim corner of FD's 14 x 14 um capacitor (wcs at
ss_cold, bcs at ff_hot). The noise in electrons is the noise estimate over the
conversion gain of the same process corner. The channel runs were at each
corner's own temperature, and the noise at 27 C and 70 C takes the same gain.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Conversion gain (uV/e-)
     - Noise at 70 C (uV rms)
     - Noise at 70 C (e- rms)
     - Noise at 27 C (uV rms)
     - Noise at 27 C (e- rms)
   * - tt
     - 0.516
     - 314.5
     - 609
     - 287.4
     - 556
   * - ss_cold
     - 0.471
     - 320.6
     - 680
     - 299.1
     - 635
   * - ff_hot
     - 0.571
     - 305.2
     - 534
     - 281.9
     - 493
   * - sf_cold
     - 0.516
     - 317.3
     - 614
     - 295.8
     - 573
   * - fs_hot
     - 0.516
     - 318.4
     - 617
     - 298.6
     - 578

Noise and error model
~~~~~~~~~~~~~~~~~~~~~

``guapix/model.py`` computes the noise after CDS from the circuit model of
"Noise Analysis of Pixel-Parallel ADC" (Section III), carried to the second
stage and its load. The model bench (``model``) simulates the blocks at each
corner's own temperature on the extracted core and passes the model its
inputs: tail current, ramp slope, the load on OUT2 (C_BL, the latch bank's
input and the wiring), the trip voltage, t_d, FD's leakage and hold, and
each device's slope factor, noise factor and flicker density from a copy of
that device at its trip bias. The model's power spectral density is then
integrated over the noise bench's own band (500 Hz to 1/(2 t_d)) and doubled
for CDS. The transistor figure is the noise bench's ``.noise`` estimate, run
by the same bench. Every figure below comes from the runs of ``make
linearity`` on the tree of commit 87318cf, on the earlier core (C_FD 10 x 10 um,
pair 0.5/2, second-stage PMOS 1/4), whose agreement figures the CI run
of commit a1d1429 repeated, and all but the transistor noise
and the measured t_d are the model's.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Noise, model (uV rms)
     - 228.9
     - 221.7
     - 244.2
     - 220.9
     - 254.9
   * - Noise, ``.noise`` estimate (uV rms)
     - 233.6
     - 225.8
     - 249.9
     - 222.8
     - 258.7
   * - Agreement (%)
     - 2.0
     - 2.0
     - 2.3
     - 2.7
     - 2.5
   * - Noise with the subthreshold noise factor and no flicker (uV rms)
     - 206.5
     - 200.7
     - 219.4
     - 199.2
     - 229.8
   * - t_d, model and measured (us)
     - 3.50, 3.66
     - 3.50, 3.64
     - 3.27, 3.45
     - 3.43, 3.55
     - 3.21, 3.41
   * - Channel gain
     - 1.00255
     - 1.00229
     - 1.00294
     - 1.00253
     - 1.00269
   * - Conversion gain (uV/e-)
     - 0.987
     - 0.904
     - 1.087
     - 0.987
     - 0.986
   * - CDS error from the change of t_d at 270 mV (LSB)
     - 1.27
     - 1.75
     - 0.71
     - 1.42
     - 1.18
   * - FD droop over the hold at 270 mV (LSB)
     - 0.07
     - 0.005
     - 0.87
     - 0.01
     - 0.09
   * - Frame power, skipped codes included (nW)
     - 56.2
     - 43.7
     - 113.6
     - 44.5
     - 59.1

The corners run at their own temperatures (27, 0, 70, 0 and 70 C). Note
these differences from the transistor benches:

- The model's conversion gain is q/C_FD alone, 1.5 to 1.7 % above the
  channel bench's, which measures FD's step over the injected charge.
- The model's droop at ff_hot (0.87 LSB) is above the channel bench's
  (0.48 LSB), because it takes FD's DC leakage at the two operating points
  and interpolates between them.
- The model's CDS error from the change of t_d at 270 mV (1.18 to 1.42 LSB at
  tt, sf_cold and fs_hot) is larger than the channel bench's whole error there
  (0.78 to 0.79 LSB), and close to it at ss_cold (1.75 against 1.77 LSB) and
  ff_hot (0.71 against 0.77 LSB). The model's linearity record is therefore a
  pessimistic estimate at three corners, not a prediction of the words.
- The frame power is an upper bound. It counts the second stage at its sink
  current for the whole conversion, and it counts the bank's counting power
  over the skipped codes (4.3 to 15.8 nW) that the channel bench's
  pixel_power leaves out.

The subthreshold theory alone, with a noise factor of 1/(2 kappa) and no
flicker noise, reads 10 to 12 % low. The PMOS mirror carries about 65 % of the
noise, and the kit's PMOS white noise is about 1.7 times its subthreshold shot
noise.

``make linearity`` also writes the model's records in ``doc/linearity/``: the
CDS code difference over the whole 300 mV swing in 0.5 mV steps at every
corner (largest error 1.66 LSB at tt, 1.87 at ss_cold, 0.70 at ff_hot, 1.78 at
sf_cold and 1.23 at fs_hot), and the noise at tt against temperature (217 to
247 uV over 0 to 70 C), tail current (262 to 205 uV over 15 to 40 nA), C_BL
(255 to 214 uV over a tenth to three times its size) and ramp slope (208 to
254 uV over 1000 to 5000 V/s).

Power
~~~~~

The pixel draws a steady current plus a fixed energy for each conversion,
most of it while a bank is open and follows the count bus, so you should
budget its power for your shortest conversion. The channel bench averages
the pixel's supply current over one conversion from the start of its run to
the read, as if conversions ran back to back. That run lasts 85.0 us plus one
count period (231.5 ns) for each code that the sequencer skips before the
signal window, and the bench prints it as ``power_window_us``. The charge
that the column's drivers put into the pixel's bus inputs belongs to the
drivers and is not in the figure.

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 34

   * - Level and column at tt
     - Signal window from code
     - Averaged over (us)
     - Pixel (nW)
   * - 30 mV, lumped banks
     - 67
     - 100.6
     - 84.3
   * - 150 mV, lumped banks
     - 307
     - 156.1
     - 65.1
   * - 270 mV, lumped banks
     - 547
     - 211.7
     - 56.3
   * - 30 mV, full pixels with real banks
     - 74
     - 102.2
     - 93.7

The lumped rows come from the clean-clone CI run of commit cd242c3. Its
column-equivalent pixel lumps the other 399 banks' bus inputs as plain
inverters with a fitted load. The last row is one conversion with the other
399 pixels as full pixels, their latch banks included (``make real-column``
on commit 9790613, on the earlier core, extracted core and bank, schematic
bias). A real column
drew 0.81 pJ more a conversion, and its cause was not traced by a run.

The 30 mV conversion is the shortest that the runs hold within 100 nW at tt.
The three lumped figures fit 30.8 nW plus 5.37 pJ a conversion within 0.1 nW.
With the real column's 0.81 pJ added, back-to-back conversions at tt exceed
100 nW when they are shorter than about 89 us, which is a signal window
starting below code 19. That limit is an estimate from the fit, not a run.
Trim code 31 at 30 mV drew 93.5 nW with the lumped column, and the same
estimate puts it near 101.6 nW in a real column.

Worst corner
^^^^^^^^^^^^

The power row is set at the typical corner, but you should budget the
pixel's supply at ff_hot. On the earlier core with a 79.55 um pitch (31.8 mm column wires), the
trip buffer's sinks at 1.2/10 and the other banks' charge from the extracted
bank, one conversion each gave (``signoff sim bench/conversion.toml
conversion --samples 0``, schematic bias and bank, extracted core):

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner and level
     - Pixel (nW)
     - Master and distribution (uW)
     - CDS error (LSB)
   * - tt, 150 mV
     - 57.9
     - 1.27
     - 0.326
   * - ff_hot, 270 mV
     - 129.2
     - 1.64
     - 0.757

The ff_hot figure is above the 100 nW that the specification sets at the
typical corner. The same conversions before those changes drew 46.1 nW (tt)
and 100.1 nW (ff_hot). The rise was not split between the three changes by a
run.

Count-edge kicks
~~~~~~~~~~~~~~~~

In the channel bench each count edge lifts the far end of the column's VSS
strap by about 30 mV for a few nanoseconds. FD returns its capacitor to VSS
and follows within 0.4 mV, while RAMP follows about half of it through the
input pair, so FD moves against RAMP by 16 to 21 mV. The current comes from
the bus inputs of the other 399 latch banks, which the column-equivalent
pixel lumps at the far end of the strap as plain inverters. The table gives
the kicks over 13 count edges (median and largest) in copies of the
conversion deck of ``signoff sim bench/conversion.toml conversion --corner tt
--samples 0 --at step_mv=150``, run to 17 us. They were run on the design before
the latch bank and the bias were drawn (37 um pitch, 8 um straps of 20.4 ohm).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Copy of the conversion
     - FD (mV)
     - RAMP (mV)
     - FD against RAMP (mV)
   * - as the channel bench runs it
     - 30.4, 38.8
     - 15.0, 18.5
     - 16.2, 20.7
   * - supply straps without resistance
     - 0.00, 0.00
     - 0.14, 0.18
     - 0.14, 0.18
   * - the other banks' bus inputs removed
     - 0.10, 0.10
     - 0.14, 0.17
     - 0.14, 0.17
   * - bus inputs kept, their edge charge removed
     - 36.5, 36.6
     - 18.5, 18.6
     - 19.0, 19.1
   * - each bus input as one open clocked input and one closed
     - 12.8, 25.7
     - 6.4, 13.1
     - 6.5, 12.8

A whole conversion with supply straps without resistance stored words 80 and
381, against 79 and 380 with the straps. Both trips move by one code
together, and the CDS code (301) is the same.

A real column sees less of it. During a window only one bank of each pixel is
open, its input is a clocked inverter whose stack carries less crowbar
current than the bench's plain inverter, and the banks are spread along the
strap, which halves the drop at the far end for an even load. The bench keeps
the lumped plain inverters as the pessimistic case. At the drawn pitch the
column wires are 32.0 mm, so each supply strap is 16 um of TopMetal2
(22.0 ohm), which keeps the drop per count edge at what the 8 um strap had on
a 37 um pitch. Every channel run checks each stored word against the bus
code at which its bank closed, so a kick that closed a bank on a wrong code
fails the run.

Plots
-----

``guapix/plots.py`` (``make plots``) runs the sweeps below with ``signoff
sim`` into ``build/signoff/plots-*`` and draws the PNGs in ``doc/``, which are
committed with the script. It takes the CDS points from a sign-off run's
``spec/values.csv`` (``--values``, by default that of the last ``make check``
in the checkout), and ``--reuse`` draws from sweeps already run. The script
stops with an error on a missing run, figure or record. The PNGs here were
drawn with ``--values`` pointing at a copy of the table of the clean-clone CI
run of commit 3a30115.

.. figure:: conversion.png

   One conversion at tt and 150 mV on the extracted core, trim code 16:
   RAMP, FD, OUT1, OUT2 and the sequencer's lines. From ``signoff sim
   bench/conversion.toml conversion --corner tt --samples 0 --at step_mv=150``
   with ``GUAPIX_WAVEFORMS=1``, which writes these nodes with ``wrdata`` and
   leaves the run's figures as they are (the same words, CDS error and kick
   margin as the CI run). During both windows each count edge kicks FD by
   30 to 45 mV and RAMP by about 17 mV at the far end, and FD is back within
   1 mV of its level about 7 ns later, so the traces look thick there (see
   "Count-edge kicks").

.. figure:: cds_error.png

   CDS error against the FD step. The points are the channel bench at every
   corner on the extracted core, from the clean-clone CI run of commit
   3a30115. The lines are the model's record over the whole swing
   (``make linearity``).

.. figure:: noise_temperature.png

   Noise after CDS at tt against temperature, the ``.noise`` estimate of the
   noise bench on the extracted core at 0, 27, 50 and 70 C with FD at V_AZ
   and 300 mV below, and the model's curve. The right axis is in electrons at
   the conversion gain of the plot's own channel run.

.. figure:: tail_current.png

   Tail current at tt, tail bench on the extracted core with the schematic
   bias. Left, against temperature with the 27 C code (16). Right,
   against the trim code at 27 C, with the IMON pad current over ten from the
   trim deck on the same netlist.

.. figure:: pixel_core.png

   The drawn pixel core (``make picture``).

Area and pitch
--------------

The drawn parts pass DRC and LVS in their own configurations
(``signoff/comparator.toml``, ``signoff/second_stage.toml``,
``signoff/pixel_core.toml``). The pixel core is checked as one cell, with
its OUT1, VDD and VSS runs drawn in its top cell, and the benches simulate
its extracted netlist. The placed pixel is an unrouted placement that gives
the area only.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Part
     - Size (um)
     - Area (um2)
     - Source
   * - Comparator
     - 27.69 x 20.88
     - 578.2
     - drawn
   * - Second stage
     - 21.25 x 7.83
     - 166.4
     - drawn
   * - Pixel core
     - 50.94 x 20.88
     - 1,063.6
     - drawn, routed and checked as one cell
   * - Latch bank
     - 46.50 x 58.07
     - 2,700.0
     - drawn
   * - Placed pixel, pitch along the column
     - 50.94 x 79.95
     - 4,072.4
     - drawn core above the drawn bank (``layout/pixel.py``), placed, not
       routed, not checked

The latch bank is drawn (``layout/latch_bank.tcl``) in rows of devices joined
by metal2 channels and metal3 straps, with its 20 bits in four mirrored rows
that share wells and rails. The testbenches take column wires of 32.0 mm,
400 pixels at 80.0 um, the drawn 79.95 um pitch rounded up. The runs from
the core to the bank are estimates in ``spice/pixel.spice``: 2.1 fF on OUT2
and 1.3 fF on VBN_SS.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Bench
     - Where
     - What it measures
   * - logic
     - ``signoff/guapix.toml``
     - the sequencer and the Gray counter in Icarus: self-check failures,
       checks made, unknown outputs after reset
   * - flow
     - ``signoff/guapix.toml``
     - the OpenROAD flow of the logic: setup and hold slack, derate, route
       violations
   * - model
     - ``signoff/guapix.toml``
     - the noise and error model against the transistor noise estimate
   * - startup
     - ``signoff/guapix.toml``
     - the reference current 100 us after the supply ramp against its final
       value
   * - az_loop
     - ``signoff/guapix.toml``
     - phase margin of the comparator in its auto-zero loop
   * - headroom
     - ``signoff/guapix.toml``
     - the input pair's drain-source margin over saturation at the trips
   * - latch_pattern
     - ``signoff/guapix.toml``
     - bits written and read back wrong by a pattern into the bank
   * - channel
     - ``signoff/guapix.toml``
     - one whole conversion: CDS error, power, kick margin, conversion gain, and with range_case = 1 the under-range reset word and the over-range signal word
   * - noise
     - ``signoff/guapix.toml``
     - noise after CDS from ``.noise`` at the trip point, and the trip delay
   * - tail
     - ``signoff/guapix.toml``
     - tail current with FD at V_AZ and 300 mV below, master and sink current
   * - tail_mismatch
     - ``signoff/guapix.toml``
     - tail current sigma over mean of 16 comparators, fixed seeds
   * - comparator_dc, second_stage_dc
     - ``signoff/comparator.toml``, ``signoff/second_stage.toml``
     - DC gain of the extracted comparator, switching point of the extracted
       second stage
   * - core_dc
     - ``signoff/pixel_core.toml``
     - DC gain from RAMP to OUT2 of the extracted core, loaded by its latch
       bank
   * - conversion, conversion_reltol
     - ``bench/conversion.toml``
     - the channel bench at one corner, and with reltol at 1e-5
   * - bank_supply
     - ``bench/characterise.toml``
     - one bank's supply charge per count edge and its idle current
   * - noise_transient
     - ``bench/noise_transient.toml``
     - 30 seeded transient-noise conversions against the ``.noise`` estimate
   * - crossings
     - ``bench/crossings.toml``
     - each block's shortest bench at five crossings of the specification's
       ranges
   * - ``make channel``
     - Makefile
     - one conversion at tt and 150 mV
   * - ``make channel-reltol``
     - Makefile
     - the conversion at ff_hot and 270 mV with reltol at 1e-5
   * - ``make mismatch``
     - Makefile
     - the conversion at tt and 150 mV with mismatch seeds 1, 2 and 3
   * - ``make crossings``
     - Makefile
     - the crossings runs (``doc/crossings.rst``)
   * - ``make noise-transient``
     - Makefile
     - the transient-noise check at tt on the schematic
   * - ``make bank-supply``
     - Makefile
     - the bank characterisation at tt and ff_hot
   * - ``make linearity``
     - Makefile
     - the model's records over the whole swing, into ``doc/linearity/``
   * - ``make flow``
     - Makefile
     - the flow bench alone
   * - ``make plots``
     - Makefile
     - the sweeps and PNGs of this datasheet

Runs that are missing or out of date
------------------------------------

These runs were made before the latest changes to the design or the benches,
or not at all. Their figures are not in the performance table.

- ``make crossings`` and ``make noise-transient`` ran before the distribution
  and the column wires were resized, and have not been run since.
- No channel run has been made on the schematic since the channel bench was
  rebuilt on the sequencer's schedule. Every channel figure is from the
  extracted core.
- ``make mismatch`` and ``make channel-reltol`` ran while the channel deck
  still set ``chgtol=3e-16``, and neither has been repeated at the present
  ``chgtol=1e-16``.
- ``make mismatch``, ``make channel-reltol``, ``make real-column``, ``make
  noise-transient``, ``make crossings`` and ``make plots`` all ran on the core
  as it was before C_FD grew to 14 x 14 um, the pair shrank to 0.3/1, the
  second stage's PMOS to 0.3/1.2 and OUT1 was spaced from its neighbours.
  None has been repeated on the present core, so their figures and the plots
  are of that earlier core. So are ``make linearity`` and the model table
  (commit 87318cf): its repeat on the present core was stopped, at tt by the
  30-minute guard on a loaded machine and at sf_cold by the stop of the model
  bench at the 79.95 um wires.
- The sequencer's minimum intervals (26 and 32 cycles) were not varied, so
  the margin of each rule is not known from a run.
- Mismatch is simulated only in ``tail_mismatch`` and ``make mismatch``.
- The placed pixel is an unrouted placement: the runs from the core to the
  bank are not drawn, and their loads on OUT2 and VBN_SS are estimates from
  the shortest run between the two cells' ports.
- ``make noise-transient``, ``make real-column``, ``make mismatch``, ``make
  channel-reltol`` and ``make crossings`` were not run after the benches took
  the extracted core with its runs.
- The conversion logic was taken through the stock flow to a routed design
  only. Its DRC and LVS were not run (the flow's ``make lvs`` fails as
  installed), and the routed logic was not simulated.
- The model's noise sweeps (temperature, tail current, C_BL, ramp slope) were
  made at tt only.
