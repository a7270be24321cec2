* Column wires, 14.8 mm
* A column is 400 pixels at a pitch of 37.0 um along the column. The drawn
* pixel core is 49.54 x 20.48 um, and the undrawn latch bank is placed below it
* at the core's width. The bank's 286 transistors, mostly 0.15/0.13, are
* estimated at the density of the kit's D latch (sg13g2_dlhq_1, 18 transistors
* in 8.16 x 3.78 um, 1.71 um2 each), plus 56 um2 for its seven 10 um long
* devices, 40 % for wiring between the cells and 50 um2 for its two 4 x 4 um
* cap_cmim. That gives 814 um2, 16.4 um at 49.54 um wide. The core's own
* density (67 um2 a transistor outside its MIM plates) comes from its long
* analog devices and its ten straps, so it was not applied to the bank.

* Signal line: 0.5 um Metal2 (0.09 ohm/sq, 0.2 fF/um with fringe), as four
* pi sections of the kit's wire-load elements
.subckt column_wire A B r=2664 c=2.96p
XR1 A n1 Rparasitic R={r/4}
XR2 n1 n2 Rparasitic R={r/4}
XR3 n2 n3 Rparasitic R={r/4}
XR4 n3 B Rparasitic R={r/4}
XC0 A 0 cparasitic c={c/8}
XC1 n1 0 cparasitic c={c/4}
XC2 n2 0 cparasitic c={c/4}
XC3 n3 0 cparasitic c={c/4}
XC4 B 0 cparasitic c={c/8}
.ends column_wire

* Supply strap: 8 um TopMetal2 (11 mohm/sq, 3.2 aF/um2 and 31 aF/um of edge
* to substrate, from the kit's Magic extraction rules), 20.4 ohm and 1.31 pF.
* The benches hang the other pixels' tails and sinks (17.5 uA at tt) at the far
* end, so VSS rises 0.36 mV there and the tail current falls 0.9 % against an
* ideal strap (tail bench at tt, code 16).
.subckt column_supply A B r=20.4 c=1.31p
XR1 A n1 Rparasitic R={r/4}
XR2 n1 n2 Rparasitic R={r/4}
XR3 n2 n3 Rparasitic R={r/4}
XR4 n3 B Rparasitic R={r/4}
XC0 A 0 cparasitic c={c/8}
XC1 n1 0 cparasitic c={c/4}
XC2 n2 0 cparasitic c={c/4}
XC3 n3 0 cparasitic c={c/4}
XC4 B 0 cparasitic c={c/8}
.ends column_supply
