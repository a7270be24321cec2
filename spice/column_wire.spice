* Column wire, 2 mm
* Four pi sections of the kit's wire-load elements. The defaults are a
* 0.5 um Metal2 line (about 0.09 ohm/sq, 0.2 fF/um with fringe); pass r and c
* for wider supply lines.
.subckt column_wire A B r=360 c=400f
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
