* Pixel
.subckt pixel VDD VSS FD RAMP AZ VBN_TAIL VBN_SS WEN_RST WEN_SIG
+ GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0 RSEL
+ RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10
+ RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
Xcore VDD VSS FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2 pixel_core
Xbank VDD VSS OUT2 VBN_SS WEN_RST WEN_SIG
+ GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0 RSEL
+ RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10
+ RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 latch_bank
Xruns VSS OUT2 VBN_SS core_bank_runs
.ends pixel

* Estimated runs from the pixel core to its latch bank
* The placed pixel draws no run between the core and the bank. The runs are
* sized at 0.2 fF/um from the shortest run between the two cells' ports
* (make layout prints them), and the benches that take a core and a bank
* place this beside them.
.subckt core_bank_runs VSS OUT2 VBN_SS
XCOUT2 OUT2 VSS cparasitic c=2.1f
XCVBN_SS VBN_SS VSS cparasitic c=1.3f
.ends core_bank_runs
