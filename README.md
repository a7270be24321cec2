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
cap_cmim, so the conversion gain is about 1.02 uV/e-.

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

The short-bench figures below come from the schematic, from one
`signoff sim signoff/guapix.toml noise tail headroom az_loop startup
latch_pattern tail_mismatch` run behind the production trim procedure (every
corner of each row). The channel figures come from the CI run of this revision
on the schematic. The noise figures are estimates from `.noise` at the trip
point, with FD at the reset level and 300 mV below, the larger reported.

| Row (specification limit) | Figure | Corners | Run |
|---|---|---|---|
| CDS code error at typical (2 LSB) | 0.54, 0.65 and 1.67 LSB at 30, 150 and 270 mV | tt | channel bench, CI run, schematic |
| CDS code error at every corner (4 LSB) | 0.00 to 1.74 LSB; fs_hot 0.56, 0.83 and 0.90 LSB at 30, 150 and 270 mV | every corner | channel bench, CI run, schematic |
| CDS code error at trim codes 0 and 31 (4 LSB) | code 0: 0.54, 0.64 and 1.66 LSB; code 31: 0.54, 0.67 and 1.69 LSB | tt | channel bench, CI run, schematic |
| Noise after CDS at 70 C (500 uV) | 281 to 289 uV, t_d 2.58 to 2.84 us | every corner | noise bench, schematic, estimate |
| Noise at 27 C (stretch, 350 uV) | 259 to 269 uV | every corner | noise bench, schematic, estimate |
| Tail current at 27 C, FD at V_AZ and 300 mV below (23 to 27 nA) | 24.24 to 25.21 nA | every corner | tail bench, schematic |
| Tail current at 0 and 70 C (stretch, 20 to 31 nA) | 22.04 to 29.92 nA | every corner | tail bench, schematic |
| Tail current sigma (8 %) | 1.7 to 3.4 % over 16 comparators, 5 seeds | tt | tail_mismatch bench, schematic |
| Reference start-up error 100 us after the ramp (2 %) | at most 0.0002 % | every corner | startup bench, schematic |
| Pixel power (100 nW) | 39.2 to 47.9 nW | tt | channel bench, CI run, schematic |
| Master and distribution power (2.5 uW) | 1.13 uW | tt | channel bench, CI run, schematic |
| Input pair saturation margin (0 mV) | 136.4 mV at ss_cold; 61.8 and 27.0 mV at fs_hot with V_AZ 0.76 and 0.80 V (project row) | ss_cold, fs_hot | headroom bench, schematic |
| Auto-zero loop phase margin (45 deg) | 80.9 to 91.5 deg; 71.9 deg at ss_cold with FD 30 mV above V_AZ (project row) | every corner | az_loop bench, schematic |
| Latch bank bit errors (0) and bits read (80) | 0 errors, 120 bits, no enable dip | every corner | latch_pattern bench, schematic |
| Trip buffer threshold over OUT2's kick after each WEN rise (project row, 0 mV) | 913 to 1153 mV | every corner | channel bench, CI run, schematic |
| Under-range reset word, over-range signal word (project rows) | reset word 0 (first count) and signal word 227 (last count of a window from code 100), each bank holding the previous word 682 first | tt | channel_range bench, CI run, schematic |

The CDS error is the code difference less the FD step that the transfer puts on
FD, sampled before and after the transfer pulse with RAMP at the top, in LSB
(0.5003 mV). The conversion gain, the FD step over the charge that the
bench's photodiode injects, is 1.02 uV/e- at tt, 0.93 at ss_cold and 1.13 at
ff_hot (cap_cmim at its wcs and bcs corners), set by the 150 fF cap_cmim on FD.
FD drifts by at most 0.83 LSB over the hold before the signal window
(fd_droop_lsb, ff_hot at 270 mV).

The comparator and the second stage are drawn in `layout/pixel_core.tcl`. Each
passes DRC and LVS in its own configuration (`signoff/comparator.toml`,
`signoff/second_stage.toml`), where its DC row is simulated on the extracted
cell. The comparator is 26.29 x 20.48 um (538.4 um2), the second stage
21.25 x 8.53 um (181.3 um2), and the placed pixel core 49.54 x 20.48 um
(1014.6 um2). Every row of `signoff/guapix.toml` simulates the extracted
comparator and second stage with the schematics of the bias and the latch bank,
and only OUT2's run to the undrawn bank keeps an estimated 2 fF.

![Pixel core](doc/pixel_core.png)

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
| `bench/` | plain ngspice decks, one for each bench, and the configurations of `make channel`, `make mismatch` and `make crossings` |
| `guapix/` | the trim procedure, the bench runner, the channel measurement and the column-equivalent netlist |
| `rtl/`, `tb/` | the Gray counter and its testbench |
| `layout/` | the Magic Tcl script of the pixel core and its render script |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest suites, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failure notes, the crossing runs and the layout picture |
