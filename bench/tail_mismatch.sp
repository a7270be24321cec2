Guapix tail mismatch
* Sixteen separate comparators on one VBN_TAIL line, each tail read through its
* own VSS pin. Separate instances get separate mismatch draws.

.include bench/bias_pins.inc
.include spice/bias.spice
.include spice/column_wire.spice

.param vaz=0.76

* Supplies
Vsupply VDD 0 {vsup}
Xvss_wire 0 VSS_COL column_supply

* Bias and its lines
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias
Xtail_wire VBN_TAIL VBN_TAIL_FAR column_wire
Xsink_wire VBN_SS VBN_SS_FAR column_wire
XMTAILS VDD VBN_TAIL_FAR TAILS_LEAF VSS_COL sg13_lv_nmos w=4u l=1u ng=1 m=384
XMLEAVES TAILS_LEAF VBN_TAIL_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=384
XMSINKS VDD VBN_SS_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=384

* Shared inputs
Vramp RAMP_SRC 0 {vaz}
Rramp RAMP_SRC RAMP 1k
Vaz AZ 0 {vsup}

* One comparator with its sense source
.subckt sampled VDD VSS_COL RAMP AZ VBN_TAIL VBN_SS
Vsense VSS_COL VSS_CMP 0
Xcomparator VDD VSS_CMP FD RAMP AZ VBN_TAIL OUT1 comparator
Xsecond VDD VSS_COL OUT1 VBN_SS OUT2 second_stage
.ends sampled

X1 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X2 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X3 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X4 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X5 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X6 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X7 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X8 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X9 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X10 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X11 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X12 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X13 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X14 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X15 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled
X16 VDD VSS_COL RAMP AZ VBN_TAIL_FAR VBN_SS_FAR sampled

.control
set num_threads=1
op
let tails = vector(16)
let tails[0] = -i(v.x1.vsense)
let tails[1] = -i(v.x2.vsense)
let tails[2] = -i(v.x3.vsense)
let tails[3] = -i(v.x4.vsense)
let tails[4] = -i(v.x5.vsense)
let tails[5] = -i(v.x6.vsense)
let tails[6] = -i(v.x7.vsense)
let tails[7] = -i(v.x8.vsense)
let tails[8] = -i(v.x9.vsense)
let tails[9] = -i(v.x10.vsense)
let tails[10] = -i(v.x11.vsense)
let tails[11] = -i(v.x12.vsense)
let tails[12] = -i(v.x13.vsense)
let tails[13] = -i(v.x14.vsense)
let tails[14] = -i(v.x15.vsense)
let tails[15] = -i(v.x16.vsense)
let average = mean(tails)
let spread = sqrt(mean((tails - average)^2)*16/15)
let sigma = 100*spread/average
let average_na = average*1e9
echo "mean_na = $&average_na"
echo "sigma_pct = $&sigma"
.endc
.end
