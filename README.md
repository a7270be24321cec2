# Guapix

Guapix is a trimmed bias and in-pixel comparator macro for the pixel-parallel
single-slope ADC of a global-shutter eye-tracking sensor, on IHP SG13G2 with
sg13_lv devices. One macro holds a 250 nA beta-multiplier reference with a
5-bit resistor trim, a cascoded distribution that biases a column of 400
pixels, and the pixel circuit. The pixel reads its floating diffusion (FD)
directly into a subthreshold comparator, limits the noise bandwidth with a
cap_cmim load on a common-source second stage, and stores the 10-bit Gray
count of each trip in a 20-bit latch bank.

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

RESULTS_TABLE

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
