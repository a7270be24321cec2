* latch_bank, extracted by Magic, with bit 1's latch node left unnamed
.subckt latch_bank VDD VSS GRAY0 GRAY1 RSEL RBL1 RBL0
X0 xbit0_e enb_rst xbit0_x VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X1 a_2440_3575# en_rst xbit1_b VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X2 xbit1_q a_2440_3575# VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
.ends
