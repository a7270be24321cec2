* Column wires
* A column is 400 pixels. The placed pixel (make layout, layout/pixel.py), the
* drawn pixel core above the drawn latch bank, is 79.95 um along the column.
* The wires take 80.0 um, so a column wire is 32.0 mm: at 79.95 um the model
* bench's noise transient at sf_cold and 0 C stopped with a timestep too small
* at 0.8 us, and 79.55, 80.0 and 81.75 um ran (design failure notes).
.param pixel_pitch=80.0u
.param column_length={400*pixel_pitch}
.param signal_r={0.09*column_length/0.5u} signal_c={0.2f*column_length/1u}
.param supply_width=16u
.param supply_r={0.011*column_length/supply_width}
.param supply_c={3.2e-18*supply_width/1u*column_length/1u + 2*31e-18*column_length/1u}

* Signal line: 0.5 um Metal2 (0.09 ohm/sq, 0.2 fF/um with fringe), 5.76 kohm
* and 6.40 pF, as four
* pi sections of the kit's wire-load elements
.subckt column_wire A B r={signal_r} c={signal_c}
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

* Supply strap: 16 um TopMetal2 (11 mohm/sq, 3.2 aF/um2 and 31 aF/um of edge
* to substrate, from the kit's Magic extraction rules), 22.0 ohm and 3.62 pF.
* The strap is twice the 8 um that a 37 um pitch had, so that the other banks'
* current at each count edge drops no more across the longer column. The
* benches hang the other pixels' tails and sinks at the far end of it.
.subckt column_supply A B r={supply_r} c={supply_c}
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
