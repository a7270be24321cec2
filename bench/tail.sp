Guapix tail current
* One comparator at the far end of the column, its tail read through its VSS
* pin. The other 399 pixels are their tail and sink leaves on the same lines.

.include bench/bias_pins.inc
.include spice/bias.spice
.include spice/column_wire.spice

.param vaz=0.76

* Supplies
Vsupply VDD 0 {vsup}
Xvss_wire 0 VSS_COL column_wire r=20 c=2p

* Bias and its lines
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias
Xtail_wire VBN_TAIL VBN_TAIL_FAR column_wire
Xsink_wire VBN_SS VBN_SS_FAR column_wire

* Column load
XMTAILS VDD VBN_TAIL_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=399
XMSINKS VDD VBN_SS_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=399

* Comparator in auto-zero, loaded by its second stage
Vramp RAMP_SRC 0 {vaz}
Rramp RAMP_SRC RAMP 1k
Vaz AZ 0 {vsup}
Vtail_sense VSS_COL VSS_CMP 0
Xcomparator VDD VSS_CMP FD RAMP AZ VBN_TAIL_FAR OUT1 comparator
Xsecond VDD VSS_COL OUT1 VBN_SS_FAR OUT2 second_stage

.control
set num_threads=1
op
let tail = -i(vtail_sense)*1e9
echo "tail_na = $&tail"
.endc
.end
