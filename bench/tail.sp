Guapix tail current
* One comparator at the far end of the column, its tail read through its VSS
* pin. The other 399 pixels are their tail and sink leaves on the same lines.

.include bench/bias_pins.inc
.include spice/bias.spice
.include spice/column_wire.spice

.param vaz=0.76 fd_drop=0

* Supplies
Vsupply VDD 0 {vsup}
Xvss_wire 0 VSS_COL column_supply

* Bias and its lines
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias
Xtail_wire VBN_TAIL VBN_TAIL_FAR column_wire
Xsink_wire VBN_SS VBN_SS_FAR column_wire

* Column load
XMTAILS VDD VBN_TAIL_FAR TAILS_LEAF VSS_COL sg13_lv_nmos w=4u l=1u ng=1 m=399
XMLEAVES TAILS_LEAF VBN_TAIL_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=399
XMSINKS VDD VBN_SS_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=398

* Read one far-end sink leaf with its drain held at its gate, as the sink
* diode's are, and the master through a copy of the reference's output branch
* (MPB under MPCB) on VBP and VBPC, its drain held at 0.5 V. VBP and VBPC are nets of the hand-written bias level, whose names
* hold once the blocks are drawn, and ngspice joins xbias.vbp to them.
Esink SINK_DRAIN 0 VBN_SS_FAR 0 1
Vsink_sense SINK_DRAIN SINK 0
XMSINK SINK VBN_SS_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=1
XMCOPY COPY_SOURCE xbias.vbp VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XMCOPY_CASCODE COPY xbias.vbpc COPY_SOURCE VDD sg13_lv_pmos w=8u l=1u ng=1 m=1
Vmaster_sense COPY 0 0.5

* Comparator in auto-zero, loaded by its second stage. FD follows RAMP, so
* fd_drop sets the FD level.
Vramp RAMP_SRC 0 {vaz-fd_drop}
Rramp RAMP_SRC RAMP 1k
Vaz AZ 0 {vsup}
Vtail_sense VSS_COL VSS_CMP 0
Xcomparator VDD VSS_CMP FD RAMP AZ VBN_TAIL_FAR OUT1 comparator
Xsecond VDD VSS_COL OUT1 VBN_SS_FAR OUT2 second_stage

.control
set num_threads=1

* read the tail at the reset level and 300 mV below
* Values are kept as variables because each op starts a new plot.
op
let tail = -i(vtail_sense)*1e9
set tail_vaz = $&tail
set fd_vaz = $&v(fd)

* read the master copy and the sink leaf
let master = i(vmaster_sense)*1e9
let sink = i(vsink_sense)*1e9
let vss_rise = v(vss_col)*1e3
set master_na = $&master
set sink_na = $&sink
set vss_rise_mv = $&vss_rise
alterparam fd_drop=0.3
reset
op
let tail = -i(vtail_sense)*1e9
set tail_low = $&tail
set fd_low = $&v(fd)
echo "FD at $fd_vaz V and $fd_low V"
echo "tail_vaz_na = $tail_vaz"
echo "tail_low_na = $tail_low"
echo "master_na = $master_na"
echo "sink_na = $sink_na"
echo "vss_rise_mv = $vss_rise_mv"

.endc
.end
