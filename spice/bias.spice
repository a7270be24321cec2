* Bias
.subckt bias VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON
xref VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC bias_ref
xdist VDD VSS EN VBP VBPC VBN_TAIL VBN_SS IMON bias_dist
.ends bias
