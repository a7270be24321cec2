* latch_bank, extracted by Magic
.subckt latch_bank VDD VSS GRAY0 GRAY1 RSEL RBL1 RBL0
X0 xbit0_e enb_rst xbit0_x VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
+ pre_layout=0
X1 xbit0_q xbit0_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X2 xbit1_X en_rst xbit1_b VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X3 xbit1_r RSEL RBL1 VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
.ends
