* pixel_core, extracted by Magic from the drawn core, with C_BL taken out
.subckt pixel_core VDD VSS FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2
X0 OUT1 FD xcomparator_tail VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X1 VDD VDD VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=6.6444p ps=62.42u w=0.5u l=2u pre_layout=0
X2 xcomparator_leaf VBN_TAIL VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X4 OUT2 VBN_SS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X5 xcomparator_tail VBN_TAIL xcomparator_leaf VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X6 FD AZ OUT1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X7 OUT2 OUT1 VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1.2u pre_layout=0
X8 OUT1 xcomparator_mir VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X9 FD VSS cap_cmim l=14u w=14u
X10 VBN_SS VSS cap_cmim l=5u w=5u
X11 VDD xcomparator_mir xcomparator_mir VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X12 VDD VDD VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=2u pre_layout=0
X13 VSS VSS VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=12.0068p ps=96.32u w=0.3u l=1u pre_layout=0
X14 xcomparator_tail RAMP xcomparator_mir VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X15 VSS VSS VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=1u pre_layout=0
Cw0 AZ FD 2.1302e-16
Cw1 AZ OUT1 5.291e-17
Cw2 AZ RAMP 8.013e-17
Cw3 AZ VBN_TAIL 1.12386e-15
Cw4 AZ VDD 4.72e-18
Cw5 AZ VSS 9.3951e-16
Cw6 AZ xcomparator_tail 8.197e-17
Cw7 FD OUT1 1.4036e-16
Cw8 FD RAMP 9.349e-17
Cw9 FD VBN_TAIL 3.3141e-16
Cw10 FD VDD 6.09e-17
Cw11 FD VSS 8.8703e-15
Cw12 FD xcomparator_mir 5.319e-17
Cw13 FD xcomparator_tail 3.814e-17
Cw14 OUT1 OUT2 2.609e-17
Cw15 OUT1 RAMP 1.2117e-16
Cw16 OUT1 VBN_SS 1.547e-17
Cw17 OUT1 VBN_TAIL 8.608e-17
Cw18 OUT1 VDD 9.1523e-16
Cw19 OUT1 VSS 5.10114e-15
Cw20 OUT1 xcomparator_mir 2.1415e-15
Cw21 OUT1 xcomparator_tail 2.02581e-15
Cw22 OUT2 VBN_SS 4.4259e-16
Cw23 OUT2 VDD 1.66972e-15
Cw24 OUT2 VSS 4.9177e-15
Cw25 OUT2 xcomparator_tail 1.598e-17
Cw26 RAMP VBN_TAIL 9.11e-18
Cw27 RAMP VDD 1.197e-17
Cw28 RAMP VSS 3.1548e-15
Cw29 RAMP xcomparator_mir 8.756e-17
Cw30 RAMP xcomparator_tail 7.285e-17
Cw31 VBN_SS VDD 5.387e-17
Cw32 VBN_SS VSS 5.6588e-15
Cw33 VBN_TAIL VDD 2.55e-18
Cw34 VBN_TAIL VSS 5.18478e-15
Cw35 VBN_TAIL xcomparator_leaf 1.7933e-16
Cw36 VBN_TAIL xcomparator_mir 1.48e-18
Cw37 VBN_TAIL xcomparator_tail 1.7846e-16
Cw38 VDD VSS 4.81286e-15
Cw39 VDD xcomparator_mir 5.66016e-15
Cw40 VDD xcomparator_tail 5.388e-17
Cw41 VSS xcomparator_leaf 2.6306e-16
Cw42 VSS xcomparator_mir 2.2455e-15
Cw43 VSS xcomparator_tail 2.08402e-15
Cw44 xcomparator_leaf xcomparator_tail 1.0981e-16
Cw45 xcomparator_mir xcomparator_tail 2.42176e-15
.ends pixel_core
