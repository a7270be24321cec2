* Pixel core
.subckt pixel_core VDD VSS FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2
Xcomparator VDD VSS FD RAMP AZ VBN_TAIL OUT1 comparator
Xsecond VDD VSS OUT1 VBN_SS OUT2 second_stage

* Estimated run from OUT2 to the latch bank
* The comparator and second stage carry their own wiring from extraction. The
* bank is not drawn, so its input wire stays an estimate.
XCOUT2 OUT2 VSS cparasitic c=2f
.ends pixel_core
