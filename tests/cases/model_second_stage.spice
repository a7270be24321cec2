* second_stage, extracted by Magic
.subckt second_stage VDD VSS OUT1 VBN_SS OUT2
X0 VDD OUT1 OUT2 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X1 VSS VBN_SS OUT2 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X2 VBN_SS VSS cap_cmim l=5u w=5u
X3 OUT2 VSS cap_cmim l=4.75u w=4.75u
Cw0 OUT1 OUT2 6.161e-17
Cw4 OUT2 VBN_SS 4.4335e-16
Cw5 OUT2 VDD 1.68695e-15
Cw6 OUT2 VSS 4.87891e-15
Cw8 VBN_SS VSS 5.60915e-15
.ends second_stage
