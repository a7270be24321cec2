* Pixel core
.subckt pixel_core VDD VSS FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2
Xcomparator VDD VSS FD RAMP AZ VBN_TAIL OUT1 comparator
Xsecond VDD VSS OUT1 VBN_SS OUT2 second_stage

* Estimated wire loads until the core is drawn
* FD is a short gate strap plus the switch contact. OUT1 runs from the mirror
* across the pair to the switch and the second-stage gate. OUT2 leaves the core
* for the latch bank, so it carries the longest run.
XCFD FD VSS cparasitic c=0.5f
XCOUT1 OUT1 VSS cparasitic c=1f
XCOUT2 OUT2 VSS cparasitic c=2f
.ends pixel_core
