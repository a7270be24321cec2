* Pixel core
.subckt pixel_core VDD VSS FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2
Xcomparator VDD VSS FD RAMP AZ VBN_TAIL OUT1 comparator
Xsecond VDD VSS OUT1 VBN_SS OUT2 second_stage

* Estimated runs from the second stage to the latch bank
* Each leaf carries its own wiring from extraction, but the runs between them
* in the placed pixel are extracted by nothing. They are sized at 0.2 fF/um
* from the shortest run between the leaves' ports (make layout prints them).
XCOUT2 OUT2 VSS cparasitic c=5.2f
XCVBN_SS VBN_SS VSS cparasitic c=2.3f
.ends pixel_core
