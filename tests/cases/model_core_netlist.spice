* comparator and second_stage, extracted by Magic
.subckt comparator VDD VSS FD RAMP AZ VBN_TAIL OUT1
X0 tail VBN_TAIL leaf VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 leaf VBN_TAIL VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X2 VDD VDD VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=5.3208p ps=51.08u w=0.5u l=2u pre_layout=0
X3 tail RAMP mir VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X4 FD AZ OUT1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X5 VDD mir mir VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X6 OUT1 mir VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X7 VSS VSS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=10.5632p ps=85.75999u w=0.5u l=2u pre_layout=0
X8 FD VSS cap_cmim l=10u w=10u
X9 VSS VSS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=2u pre_layout=0
X10 VDD VDD VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=2u pre_layout=0
X11 OUT1 FD tail VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
Cw0 AZ FD 2.1427e-16
Cw1 AZ OUT1 3.56e-17
Cw2 AZ RAMP 5.369e-17
Cw3 AZ VBN_TAIL 9.6879e-16
Cw4 AZ VSS 9.0437e-16
Cw5 AZ tail 7.894e-17
Cw6 FD OUT1 1.57e-16
Cw7 FD RAMP 1.0764e-16
Cw8 FD VBN_TAIL 2.7053e-16
Cw9 FD VDD 7.096e-17
Cw10 FD VSS 7.82676e-15
Cw11 FD leaf 4.32e-18
Cw12 FD mir 5.341e-17
Cw13 FD tail 5.383e-17
Cw14 OUT1 RAMP 9.637e-17
Cw15 OUT1 VBN_TAIL 3.142e-17
Cw16 OUT1 VDD 1.2748e-16
Cw17 OUT1 VSS 3.87741e-15
Cw18 OUT1 mir 2.35419e-15
Cw19 OUT1 tail 2.85504e-15
Cw20 RAMP VBN_TAIL 1.731e-17
Cw21 RAMP VDD 8.12e-18
Cw22 RAMP VSS 3.05376e-15
Cw23 RAMP mir 1.2054e-16
Cw24 RAMP tail 8.106e-17
Cw25 VBN_TAIL VSS 4.98533e-15
Cw26 VBN_TAIL leaf 1.7933e-16
Cw27 VBN_TAIL mir 1.4e-18
Cw28 VBN_TAIL tail 1.7158e-16
Cw29 VDD VSS 2.80674e-15
Cw30 VDD mir 5.30097e-15
Cw31 VDD tail 6.46e-18
Cw32 VSS leaf 2.3803e-16
Cw33 VSS mir 1.95455e-15
Cw34 VSS tail 1.92565e-15
Cw35 leaf tail 1.098e-16
Cw36 mir tail 2.01838e-15
.ends comparator
.subckt second_stage VDD VSS OUT1 VBN_SS OUT2
X0 VDD OUT1 OUT2 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X1 VSS VBN_SS OUT2 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X2 VBN_SS VSS cap_cmim l=5u w=5u
X3 OUT2 VSS cap_cmim l=4.75u w=4.75u
Cw0 OUT1 OUT2 6.161e-17
Cw1 OUT1 VBN_SS 4.322e-17
Cw2 OUT1 VDD 1.29169e-15
Cw3 OUT1 VSS 1.10159e-15
Cw4 OUT2 VBN_SS 4.4335e-16
Cw5 OUT2 VDD 1.68695e-15
Cw6 OUT2 VSS 4.87891e-15
Cw7 VBN_SS VDD 5.936e-17
Cw8 VBN_SS VSS 5.60915e-15
Cw9 VDD VSS 8.1093e-16
.ends second_stage
