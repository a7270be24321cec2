* Pixel core
* The drawn core (layout/pixel_core.tcl) is checked against this level, and
* the benches take its extracted netlist, with the runs between the leaves.
.subckt pixel_core VDD VSS FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2
Xcomparator VDD VSS FD RAMP AZ VBN_TAIL OUT1 comparator
Xsecond VDD VSS OUT1 VBN_SS OUT2 second_stage
.ends pixel_core
