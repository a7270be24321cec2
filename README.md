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
cap_cmim, so the conversion gain is about 1.03 uV/e-.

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

Every figure below comes from the schematic (no block is drawn yet), from
`signoff sim signoff/guapix.toml BENCH --corner CORNER` runs behind the
production trim procedure. The noise figures are estimates from `.noise` at
the trip point.

| Row (specification limit) | Figure | Corners | Run |
|---|---|---|---|
| CDS code error at typical (2 LSB) | 0.33 to 0.47 LSB at 30, 150 and 270 mV | tt | channel bench, schematic |
| CDS code error at every corner (4 LSB) | at most 0.85 LSB at tt, ss_cold, ff_hot and sf_cold; missed at fs_hot with 3.44, 4.16 and 5.08 LSB | every corner | channel bench, schematic |
| CDS code error at trim codes 0 and 31 (4 LSB) | 0.31 to 0.67 LSB | tt | channel bench, schematic |
| Noise after CDS at 70 C (500 uV) | 249 to 266 uV, t_d 3.17 to 3.68 us | every corner | noise bench, schematic, estimate |
| Noise at 27 C (stretch, 350 uV) | 243 to 254 uV | every corner | noise bench, schematic, estimate |
| Tail current at 27 C (23 to 27 nA) | 23.7 to 24.7 nA | every corner | tail bench, schematic |
| Tail current at 0 and 70 C (stretch, 20 to 31 nA) | 21.4 to 29.1 nA | every corner | tail bench, schematic |
| Tail current sigma (8 %) | 2.8 to 3.8 % over 16 comparators, 5 seeds | tt | tail_mismatch bench, schematic |
| Reference start-up error 100 us after the ramp (2 %) | at most 0.002 % | every corner | startup bench, schematic |
| Pixel power (100 nW) | 41 to 53 nW | tt | channel bench, schematic |
| Master and distribution power (2.5 uW) | 1.06 uW | tt | channel bench, schematic |
| Input pair saturation margin (0 mV) | 53 mV | ss_cold | headroom bench, schematic |
| Auto-zero loop phase margin (45 deg) | 83.5 to 91.7 deg | every corner | az_loop bench, schematic |
| Latch bank bit errors (0) and bits read (80) | 0 errors, 120 bits | every corner | latch_pattern bench, schematic |
| Under-range reset word, over-range signal word (project rows) | first count 0, last count 127 | tt | channel_range bench, schematic |

The CDS error is the code difference less the FD step that the transfer puts on
FD, sampled before and after the transfer pulse with RAMP at the top, in LSB
(0.5003 mV). The channel bench also prints the error against FD sampled at the
two trips (cds_trip_error_lsb, at most 1.6 LSB) and their ratio (gain_ratio,
1.0014 to 1.023). The model, logic, flow and layout rows are not built yet.

Rows not met, and the parts not built yet, are listed in `signoff/pending`.

## Using it

| Command | What it does |
|---|---|
| `make` | netlists the five schematics into `build/cells/` and compiles the Gray counter for Icarus |
| `make channel` | runs the channel bench at tt and prints the codes and the CDS error |
| `make check` | the test command: build, `pytest`, `signoff run signoff/guapix.toml`, then prints `signoff/pending` |

The project needs ngspice 45, xschem, Icarus Verilog, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the `signoff` command,
which is the project's sign-off. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `.ci/run` installs the Python packages and the Debian
packages it uses and then runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | the five leaf blocks as xschem schematics and symbols (the latch bank with its three sub-cells) |
| `spice/` | hand-written levels above them: bias, pixel core, pixel, column wire |
| `bench/` | plain ngspice decks, one for each bench |
| `guapix/` | the trim procedure, the bench runner, the channel measurement and the column-equivalent netlist |
| `rtl/`, `tb/` | the Gray counter and its testbench |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest suites, their inputs in `tests/cases/` and the planted fault in `tests/faults/` |
| `doc/` | the design review table and the design failure notes |
