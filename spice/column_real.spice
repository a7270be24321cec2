* Column of full pixels
* The other 399 pixels of a column as one pixel with every device at m = 399
* (pixel_x399 from the run's own netlist), their latch banks included, so the
* count bus carries real banks' inputs and open banks' charge. It has the
* column-equivalent pixel's ports. The other rows are not read, so their RSEL
* is held at VSS.
.subckt column_real VDD VSS FD RAMP AZ VBN_TAIL VBN_SS WEN_RST WEN_SIG
+ GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0
+ RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10
+ RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
Xpixels VDD VSS FD RAMP AZ VBN_TAIL VBN_SS WEN_RST WEN_SIG
+ GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0 VSS
+ RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10
+ RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 pixel_x399
.ends column_real
