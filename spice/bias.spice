* Bias
* The reference's supply runs through Vref_sense, so that benches read its
* current at a port while the reference is drawn.
.subckt bias VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON
Vref_sense VDD VDD_REF 0
xref VDD_REF VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC bias_ref
xdist VDD VSS EN VBP VBPC VBN_TAIL VBN_SS IMON bias_dist
.ends bias
