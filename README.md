# Guapix

Guapix is a trimmed bias and in-pixel comparator macro for the pixel-parallel
single-slope ADC of a global-shutter eye-tracking sensor, on IHP SG13G2 with
sg13_lv devices. One macro holds a 250 nA beta-multiplier reference with a
5-bit resistor trim, a distribution that biases a column of 400 pixels, and
the pixel circuit. The pixel reads its floating diffusion (FD) directly into a
subthreshold comparator, limits the noise bandwidth with a cap_cmim load on a
common-source second stage, and stores the 10-bit Gray count of each trip in a
20-bit latch bank.

Each pixel tail is a 4/1 device over a 1/10 leaf, both gated by VBN_TAIL, so
the tail holds its current while the pair's common source follows FD over the
300 mV swing. The second stage's PMOS has the W/L of the mirror's diode, so it
switches where the mirror node sits and the input pair stays saturated at the
trip. The latch bank senses OUT2 with a PMOS input biased from VBN_SS, which
switches 0.24 to 0.32 V below VDD and draws a few nA. FD carries a 150 fF
cap_cmim, so the conversion gain is about 0.97 uV/e- on the extracted core.

```
 TRIM[4:0] EN          RAMP (2161 V/s)                    GRAY[9:0] (4.32 MHz)
    |       |               |                                   |
 +--v-------v--+ VBP  +-----------+ VBN_TAIL +------------+ OUT1 +--------------+ OUT2 +------------+
 | bias_ref    |----->| bias_dist |--------->| comparator |----->| second_stage |----->| latch_bank |--> RBL[19:0]
 | 250 nA rppd | VBPC | cascoded  | VBN_SS --+------------+----->| PMOS CS, C_BL|      | 2 x 10 bit |
 +-------------+      +-----+-----+           FD ^    ^ AZ       +--------------+      +--^-----^---+
                            | IMON (pad)         |                               WEN_RST/SIG  RSEL
```

## Results

Every figure below comes from clean-clone CI runs (`bash .ci/run`) behind the
production trim procedure: the run of commit dfa5714, which moved the rows
onto the drawn core, and the run of commit 8e5932e, which gave the same
figures for every row it finished and the first noise figure at ss_cold and
27 C. In the second run the three ff_hot channel runs passed the bench's
45-minute guard while other simulations shared the cores, and they were run
again on their own (design failure notes, "Channel runs timed out under
load"). The comparator and the second stage are
simulated as extracted from `layout/pixel_core.tcl`, and the bias and the
latch bank from their schematics. The noise figures are estimates from
`.noise` at the trip point, with FD at the reset level and 300 mV below, the
larger reported.

| Row (specification limit) | Figure | Corners | Run |
|---|---|---|---|
| CDS code error at typical (2 LSB) | 0.64, 1.22 and 2.71 LSB at 30, 150 and 270 mV (not met at 270 mV, listed in `signoff/pending`) | tt | channel bench, extracted core |
| CDS code error at every corner (4 LSB) | 0.28 to 2.87 LSB | every corner | channel bench, extracted core |
| CDS code error at trim codes 0 and 31 (4 LSB) | code 0: 1.21, 1.78 and 3.26 LSB; code 31: 1.24, 1.84 and 2.33 LSB | tt | channel bench, extracted core |
| Noise after CDS at 70 C (500 uV) | 250.1 to 261.5 uV, t_d 3.38 to 3.83 us | every corner | noise bench, extracted core, estimate |
| Noise at 27 C (stretch, 350 uV) | 230.5 to 239.9 uV (ss_cold 237.7 uV) | every corner | noise bench, extracted core, estimate |
| Tail current at 27 C, FD at V_AZ and 300 mV below (23 to 27 nA) | 24.24 to 25.20 nA | every corner | tail bench, extracted core |
| Tail current at 0 and 70 C (stretch, 20 to 31 nA) | 22.03 to 29.92 nA | every corner | tail bench, extracted core |
| Tail current sigma (8 %) | 2.3 to 3.6 % over 16 comparators, 5 seeds | tt | tail_mismatch bench |
| Reference start-up error 100 us after the ramp (2 %) | at most 0.0002 % | every corner | startup bench |
| Pixel power (100 nW) | 39.3 to 47.6 nW | tt | channel bench, extracted core |
| Master and distribution power (2.5 uW) | 1.13 uW | tt | channel bench |
| Input pair saturation margin (0 mV) | 136.4 mV at ss_cold; 61.8 and 27.0 mV at fs_hot with V_AZ 0.76 and 0.80 V (project row) | ss_cold, fs_hot | headroom bench, extracted core |
| Auto-zero loop phase margin (45 deg) | 73.4 to 89.1 deg; 60.6 deg at ss_cold with FD 30 mV above V_AZ (project row) | every corner | az_loop bench, extracted core |
| Latch bank bit errors (0) and bits read (80) | 0 errors, 120 bits, no enable dip | every corner | latch_pattern bench, schematic bank |
| Trip buffer threshold over OUT2's kick after each WEN rise (project row, 0 mV) | 911 to 1134 mV | every corner | channel bench, extracted core |
| Under-range reset word, over-range signal word (project rows) | reset word 0 (first count) and signal word 227 (last count of a window from code 100), each bank holding the previous word 682 first | tt | channel_range bench, extracted core |

The noise bench's transient now stops once OUT2 is past 0.75 VDD. Run to its
end at ss_cold and 27 C, it had stopped with a timestep too small that ngspice
named IMON, at the trip buffer's regenerative edge after t_d had been read
(design failure notes, "Stops that ngspice blamed on IMON").

The extracted core against its schematic at tt, each from a CI run (the
schematic from the run of commit 86c6813, with estimated loads of 0.5 fF on FD
and 1 fF on OUT1):

| Figure at tt | Schematic | Extracted |
|---|---|---|
| Noise after CDS at 70 C | 282.0 uV | 251.5 uV |
| t_d, FD at the reset level and 300 mV below (70 C) | 2.69 and 2.84 us | 3.57 and 3.83 us |
| CDS error at 30, 150 and 270 mV | 0.54, 0.65 and 1.67 LSB | 0.64, 1.22 and 2.71 LSB |
| FD step at trips over FD step at rest, 150 mV | 1.0024 | 1.0047 |
| Conversion gain | 1.02 uV/e- | 0.97 uV/e- |
| Auto-zero phase margin at ss_cold, FD 30 mV above V_AZ | 71.9 deg | 60.6 deg |

Extraction adds about 8 fF of wiring on FD and 10 fF on OUT1, so the noise
bandwidth and the conversion gain fall, and t_d grows by a third. The CDS
error grows because FD is coupled more to the tail and to RAMP, whose moves
from rest to trip differ between the two windows (design failure notes,
"CDS gain error of the extracted core").

The CDS error is the code difference less the FD step that the transfer puts on
FD, sampled before and after the transfer pulse with RAMP at the top, in LSB
(0.5003 mV). The conversion gain, the FD step over the charge that the
bench's photodiode injects, is 0.97 uV/e- at tt, 0.89 at ss_cold and 1.06 at
ff_hot on the extracted core (cap_cmim at its wcs and bcs corners), set by the
150 fF cap_cmim on FD and about 8 fF of FD wiring. FD drifts by at most
0.34 LSB over the hold before the signal window (fd_droop_lsb, ff_hot at
270 mV).

The comparator and the second stage are drawn in `layout/pixel_core.tcl`. Each
passes DRC and LVS in its own configuration (`signoff/comparator.toml`,
`signoff/second_stage.toml`), where its DC row is simulated on the extracted
cell. The comparator is 26.29 x 20.48 um (538.4 um2), the second stage
21.25 x 8.53 um (181.3 um2), and the placed pixel core 49.54 x 20.48 um
(1014.6 um2). Every row of `signoff/guapix.toml` simulates the extracted
comparator and second stage with the schematics of the bias and the latch bank,
and only OUT2's run to the undrawn bank keeps an estimated 2 fF.

![Pixel core](doc/pixel_core.png)

## Runs outside CI

`make mismatch` ran the channel at tt and 150 mV on the extracted core with
mismatch seeds 1, 2 and 3. The CDS error was 1.81, 1.26 and 2.15 LSB, the third
above the 2 LSB of the typical corner, from the same gain error as the 270 mV
case (FD step at the trips over the step at rest 1.0046 to 1.0062).

`make noise-transient` checked the noise estimate on the schematic at tt and
27 C (trim code 18). A seeded white source and seven seeded sources through
RC sections, fitted to the `.noise` input density of the same netlist within
0.34 dB, were put in series with RAMP, and 30 conversions of one 134.3 mV step
were run with seeds 1001 to 1030. The codes come from OUT2's trip times against
the count clock, not from the bank. The CDS difference spread by 252.2 uV rms
(95 % interval 200.8 to 339.1 uV) against an estimate of 264.5 uV, and the
codes by 0.65 LSB rms against 0.66 LSB expected with both quantisations. Two
runs with the sources off gave the same code (270).

`make crossings` results are in `doc/crossings.rst`, from the schematic and
again from the extracted core. On the extracted core every row is met at the
five crossings (the 27 C tail row applies only at 27 C), the latch bank reads
0 of 120 bits wrong, the noise lies between 214.6 and 260.3 uV, and the
auto-zero loop keeps at least 57.3 deg (ss_cold_fastpass, FD 30 mV above
V_AZ).

Rows not met, and the parts not built yet, are listed in `signoff/pending`.

## Using it

| Command | What it does |
|---|---|
| `make` | netlists the five schematics into `build/cells/` and compiles the Gray counter for Icarus |
| `make layout` | draws the comparator, the second stage and the placed pixel core in batch Magic into `build/layout/` |
| `make picture` | renders `doc/pixel_core.png` from the drawn core |
| `make channel` | runs one conversion at tt and 150 mV behind the trim procedure and prints its codes and CDS error |
| `make mismatch` | runs that conversion with three fixed mismatch seeds |
| `make noise-transient` | checks the noise estimate with 30 seeded transient-noise conversions at tt on the schematic |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (see `doc/crossings.rst`) |
| `make check` | the test command: build, `pytest`, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make check` took 93 min 20 s on 8 cores in the clean-clone CI run of commit
dfa5714. Its 22 channel runs take 27 to 35 CPU minutes each (up to 40 with
the cores shared) and most of that time; the other benches take 5 (tail) to 110 (noise) CPU seconds a run, and
latch_pattern 300 to 390. The 30-minute aim for CI is not met, and this is
listed in `signoff/pending`.

The project needs ngspice 45, xschem, Icarus Verilog, Magic, netgen and KLayout,
the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest,
and the `signoff` command, which is the project's sign-off. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`. `.ci/run` installs the Python
packages and the Debian packages it uses and then runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | the five leaf blocks as xschem schematics and symbols (the latch bank with its three sub-cells) |
| `spice/` | hand-written levels above them: bias, pixel core, pixel, column wire |
| `bench/` | plain ngspice decks, one for each bench, and the configurations of `make channel`, `make mismatch`, `make noise-transient` and `make crossings` |
| `guapix/` | the trim procedure, the bench runner, the channel and transient-noise measurements and the column-equivalent netlist |
| `rtl/`, `tb/` | the Gray counter and its testbench |
| `layout/` | the Magic Tcl script of the pixel core and its render script |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest suites, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failure notes, the crossing runs and the layout picture |
