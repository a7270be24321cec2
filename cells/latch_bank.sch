v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch bank} 0 -420 0 0 0.4 0.4 {}
T {Bits 0 to 9 hold the reset word (WEN_RST), bits 10 to 19 the signal word (WEN_SIG)} 0 -380 0 0 0.2 0.2 {}
T {A stored 1 pulls its RBL low while RSEL is high} 0 -350 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=OUT2}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=VBN_SS}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=WEN_RST}
C {ipin.sym} -300 -280 0 0 {name=p6 lab=WEN_SIG}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=GRAY9}
C {ipin.sym} -300 -240 0 0 {name=p8 lab=GRAY8}
C {ipin.sym} -300 -220 0 0 {name=p9 lab=GRAY7}
C {ipin.sym} -300 -200 0 0 {name=p10 lab=GRAY6}
C {ipin.sym} -300 -180 0 0 {name=p11 lab=GRAY5}
C {ipin.sym} -300 -160 0 0 {name=p12 lab=GRAY4}
C {ipin.sym} -300 -140 0 0 {name=p13 lab=GRAY3}
C {ipin.sym} -300 -120 0 0 {name=p14 lab=GRAY2}
C {ipin.sym} -300 -100 0 0 {name=p15 lab=GRAY1}
C {ipin.sym} -300 -80 0 0 {name=p16 lab=GRAY0}
C {ipin.sym} -300 -60 0 0 {name=p17 lab=RSEL}
C {iopin.sym} -300 -40 0 0 {name=p18 lab=RBL19}
C {iopin.sym} -300 -20 0 0 {name=p19 lab=RBL18}
C {iopin.sym} -300 0 0 0 {name=p20 lab=RBL17}
C {iopin.sym} -300 20 0 0 {name=p21 lab=RBL16}
C {iopin.sym} -300 40 0 0 {name=p22 lab=RBL15}
C {iopin.sym} -300 60 0 0 {name=p23 lab=RBL14}
C {iopin.sym} -300 80 0 0 {name=p24 lab=RBL13}
C {iopin.sym} -300 100 0 0 {name=p25 lab=RBL12}
C {iopin.sym} -300 120 0 0 {name=p26 lab=RBL11}
C {iopin.sym} -300 140 0 0 {name=p27 lab=RBL10}
C {iopin.sym} -300 160 0 0 {name=p28 lab=RBL9}
C {iopin.sym} -300 180 0 0 {name=p29 lab=RBL8}
C {iopin.sym} -300 200 0 0 {name=p30 lab=RBL7}
C {iopin.sym} -300 220 0 0 {name=p31 lab=RBL6}
C {iopin.sym} -300 240 0 0 {name=p32 lab=RBL5}
C {iopin.sym} -300 260 0 0 {name=p33 lab=RBL4}
C {iopin.sym} -300 280 0 0 {name=p34 lab=RBL3}
C {iopin.sym} -300 300 0 0 {name=p35 lab=RBL2}
C {iopin.sym} -300 320 0 0 {name=p36 lab=RBL1}
C {iopin.sym} -300 340 0 0 {name=p37 lab=RBL0}
C {cells/latch_trip.sym} 0 -200 0 0 {name=xtrip}
C {lab_pin.sym} -80 -240 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -220 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -200 0 0 {name=l3 lab=OUT2}
C {lab_pin.sym} -80 -180 0 0 {name=l4 lab=VBN_SS}
C {lab_pin.sym} -80 -160 0 0 {name=l5 lab=WEN_RST}
C {lab_pin.sym} -80 -140 0 0 {name=l177 lab=WEN_SIG}
C {lab_pin.sym} 80 -240 0 1 {name=l6 lab=OUT2_LOW}
C {cells/latch_wen.sym} 300 -200 0 0 {name=xwen_rst}
C {lab_pin.sym} 220 -240 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -220 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l9 lab=WEN_RST}
C {lab_pin.sym} 220 -180 0 0 {name=l10 lab=OUT2_LOW}
C {lab_pin.sym} 380 -240 0 1 {name=l11 lab=EN_RST}
C {lab_pin.sym} 380 -220 0 1 {name=l12 lab=ENB_RST}
C {cells/latch_wen.sym} 600 -200 0 0 {name=xwen_sig}
C {lab_pin.sym} 520 -240 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 520 -220 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 520 -200 0 0 {name=l15 lab=WEN_SIG}
C {lab_pin.sym} 520 -180 0 0 {name=l16 lab=OUT2_LOW}
C {lab_pin.sym} 680 -240 0 1 {name=l17 lab=EN_SIG}
C {lab_pin.sym} 680 -220 0 1 {name=l18 lab=ENB_SIG}
C {cells/latch_bit.sym} 0 100 0 0 {name=xbit0}
C {lab_pin.sym} -80 60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -80 80 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -80 100 0 0 {name=l21 lab=GRAY0}
C {lab_pin.sym} -80 120 0 0 {name=l22 lab=EN_RST}
C {lab_pin.sym} -80 140 0 0 {name=l23 lab=ENB_RST}
C {lab_pin.sym} -80 160 0 0 {name=l24 lab=RSEL}
C {lab_pin.sym} -80 180 0 0 {name=l25 lab=RBL0}
C {cells/latch_bit.sym} 300 100 0 0 {name=xbit1}
C {lab_pin.sym} 220 60 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 220 80 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l28 lab=GRAY1}
C {lab_pin.sym} 220 120 0 0 {name=l29 lab=EN_RST}
C {lab_pin.sym} 220 140 0 0 {name=l30 lab=ENB_RST}
C {lab_pin.sym} 220 160 0 0 {name=l31 lab=RSEL}
C {lab_pin.sym} 220 180 0 0 {name=l32 lab=RBL1}
C {cells/latch_bit.sym} 600 100 0 0 {name=xbit2}
C {lab_pin.sym} 520 60 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 520 80 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l35 lab=GRAY2}
C {lab_pin.sym} 520 120 0 0 {name=l36 lab=EN_RST}
C {lab_pin.sym} 520 140 0 0 {name=l37 lab=ENB_RST}
C {lab_pin.sym} 520 160 0 0 {name=l38 lab=RSEL}
C {lab_pin.sym} 520 180 0 0 {name=l39 lab=RBL2}
C {cells/latch_bit.sym} 900 100 0 0 {name=xbit3}
C {lab_pin.sym} 820 60 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 820 80 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l42 lab=GRAY3}
C {lab_pin.sym} 820 120 0 0 {name=l43 lab=EN_RST}
C {lab_pin.sym} 820 140 0 0 {name=l44 lab=ENB_RST}
C {lab_pin.sym} 820 160 0 0 {name=l45 lab=RSEL}
C {lab_pin.sym} 820 180 0 0 {name=l46 lab=RBL3}
C {cells/latch_bit.sym} 1200 100 0 0 {name=xbit4}
C {lab_pin.sym} 1120 60 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1120 80 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1120 100 0 0 {name=l49 lab=GRAY4}
C {lab_pin.sym} 1120 120 0 0 {name=l50 lab=EN_RST}
C {lab_pin.sym} 1120 140 0 0 {name=l51 lab=ENB_RST}
C {lab_pin.sym} 1120 160 0 0 {name=l52 lab=RSEL}
C {lab_pin.sym} 1120 180 0 0 {name=l53 lab=RBL4}
C {cells/latch_bit.sym} 1500 100 0 0 {name=xbit5}
C {lab_pin.sym} 1420 60 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1420 80 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l56 lab=GRAY5}
C {lab_pin.sym} 1420 120 0 0 {name=l57 lab=EN_RST}
C {lab_pin.sym} 1420 140 0 0 {name=l58 lab=ENB_RST}
C {lab_pin.sym} 1420 160 0 0 {name=l59 lab=RSEL}
C {lab_pin.sym} 1420 180 0 0 {name=l60 lab=RBL5}
C {cells/latch_bit.sym} 1800 100 0 0 {name=xbit6}
C {lab_pin.sym} 1720 60 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1720 80 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l63 lab=GRAY6}
C {lab_pin.sym} 1720 120 0 0 {name=l64 lab=EN_RST}
C {lab_pin.sym} 1720 140 0 0 {name=l65 lab=ENB_RST}
C {lab_pin.sym} 1720 160 0 0 {name=l66 lab=RSEL}
C {lab_pin.sym} 1720 180 0 0 {name=l67 lab=RBL6}
C {cells/latch_bit.sym} 2100 100 0 0 {name=xbit7}
C {lab_pin.sym} 2020 60 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 2020 80 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l70 lab=GRAY7}
C {lab_pin.sym} 2020 120 0 0 {name=l71 lab=EN_RST}
C {lab_pin.sym} 2020 140 0 0 {name=l72 lab=ENB_RST}
C {lab_pin.sym} 2020 160 0 0 {name=l73 lab=RSEL}
C {lab_pin.sym} 2020 180 0 0 {name=l74 lab=RBL7}
C {cells/latch_bit.sym} 2400 100 0 0 {name=xbit8}
C {lab_pin.sym} 2320 60 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2320 80 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 2320 100 0 0 {name=l77 lab=GRAY8}
C {lab_pin.sym} 2320 120 0 0 {name=l78 lab=EN_RST}
C {lab_pin.sym} 2320 140 0 0 {name=l79 lab=ENB_RST}
C {lab_pin.sym} 2320 160 0 0 {name=l80 lab=RSEL}
C {lab_pin.sym} 2320 180 0 0 {name=l81 lab=RBL8}
C {cells/latch_bit.sym} 2700 100 0 0 {name=xbit9}
C {lab_pin.sym} 2620 60 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2620 80 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2620 100 0 0 {name=l84 lab=GRAY9}
C {lab_pin.sym} 2620 120 0 0 {name=l85 lab=EN_RST}
C {lab_pin.sym} 2620 140 0 0 {name=l86 lab=ENB_RST}
C {lab_pin.sym} 2620 160 0 0 {name=l87 lab=RSEL}
C {lab_pin.sym} 2620 180 0 0 {name=l88 lab=RBL9}
C {cells/latch_bit.sym} 0 300 0 0 {name=xbit10}
C {lab_pin.sym} -80 260 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} -80 280 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} -80 300 0 0 {name=l91 lab=GRAY0}
C {lab_pin.sym} -80 320 0 0 {name=l92 lab=EN_SIG}
C {lab_pin.sym} -80 340 0 0 {name=l93 lab=ENB_SIG}
C {lab_pin.sym} -80 360 0 0 {name=l94 lab=RSEL}
C {lab_pin.sym} -80 380 0 0 {name=l95 lab=RBL10}
C {cells/latch_bit.sym} 300 300 0 0 {name=xbit11}
C {lab_pin.sym} 220 260 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 220 280 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l98 lab=GRAY1}
C {lab_pin.sym} 220 320 0 0 {name=l99 lab=EN_SIG}
C {lab_pin.sym} 220 340 0 0 {name=l100 lab=ENB_SIG}
C {lab_pin.sym} 220 360 0 0 {name=l101 lab=RSEL}
C {lab_pin.sym} 220 380 0 0 {name=l102 lab=RBL11}
C {cells/latch_bit.sym} 600 300 0 0 {name=xbit12}
C {lab_pin.sym} 520 260 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 520 280 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 520 300 0 0 {name=l105 lab=GRAY2}
C {lab_pin.sym} 520 320 0 0 {name=l106 lab=EN_SIG}
C {lab_pin.sym} 520 340 0 0 {name=l107 lab=ENB_SIG}
C {lab_pin.sym} 520 360 0 0 {name=l108 lab=RSEL}
C {lab_pin.sym} 520 380 0 0 {name=l109 lab=RBL12}
C {cells/latch_bit.sym} 900 300 0 0 {name=xbit13}
C {lab_pin.sym} 820 260 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 820 280 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l112 lab=GRAY3}
C {lab_pin.sym} 820 320 0 0 {name=l113 lab=EN_SIG}
C {lab_pin.sym} 820 340 0 0 {name=l114 lab=ENB_SIG}
C {lab_pin.sym} 820 360 0 0 {name=l115 lab=RSEL}
C {lab_pin.sym} 820 380 0 0 {name=l116 lab=RBL13}
C {cells/latch_bit.sym} 1200 300 0 0 {name=xbit14}
C {lab_pin.sym} 1120 260 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1120 280 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1120 300 0 0 {name=l119 lab=GRAY4}
C {lab_pin.sym} 1120 320 0 0 {name=l120 lab=EN_SIG}
C {lab_pin.sym} 1120 340 0 0 {name=l121 lab=ENB_SIG}
C {lab_pin.sym} 1120 360 0 0 {name=l122 lab=RSEL}
C {lab_pin.sym} 1120 380 0 0 {name=l123 lab=RBL14}
C {cells/latch_bit.sym} 1500 300 0 0 {name=xbit15}
C {lab_pin.sym} 1420 260 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 1420 280 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l126 lab=GRAY5}
C {lab_pin.sym} 1420 320 0 0 {name=l127 lab=EN_SIG}
C {lab_pin.sym} 1420 340 0 0 {name=l128 lab=ENB_SIG}
C {lab_pin.sym} 1420 360 0 0 {name=l129 lab=RSEL}
C {lab_pin.sym} 1420 380 0 0 {name=l130 lab=RBL15}
C {cells/latch_bit.sym} 1800 300 0 0 {name=xbit16}
C {lab_pin.sym} 1720 260 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1720 280 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 1720 300 0 0 {name=l133 lab=GRAY6}
C {lab_pin.sym} 1720 320 0 0 {name=l134 lab=EN_SIG}
C {lab_pin.sym} 1720 340 0 0 {name=l135 lab=ENB_SIG}
C {lab_pin.sym} 1720 360 0 0 {name=l136 lab=RSEL}
C {lab_pin.sym} 1720 380 0 0 {name=l137 lab=RBL16}
C {cells/latch_bit.sym} 2100 300 0 0 {name=xbit17}
C {lab_pin.sym} 2020 260 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 2020 280 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l140 lab=GRAY7}
C {lab_pin.sym} 2020 320 0 0 {name=l141 lab=EN_SIG}
C {lab_pin.sym} 2020 340 0 0 {name=l142 lab=ENB_SIG}
C {lab_pin.sym} 2020 360 0 0 {name=l143 lab=RSEL}
C {lab_pin.sym} 2020 380 0 0 {name=l144 lab=RBL17}
C {cells/latch_bit.sym} 2400 300 0 0 {name=xbit18}
C {lab_pin.sym} 2320 260 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 2320 280 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 2320 300 0 0 {name=l147 lab=GRAY8}
C {lab_pin.sym} 2320 320 0 0 {name=l148 lab=EN_SIG}
C {lab_pin.sym} 2320 340 0 0 {name=l149 lab=ENB_SIG}
C {lab_pin.sym} 2320 360 0 0 {name=l150 lab=RSEL}
C {lab_pin.sym} 2320 380 0 0 {name=l151 lab=RBL18}
C {cells/latch_bit.sym} 2700 300 0 0 {name=xbit19}
C {lab_pin.sym} 2620 260 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 2620 280 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 2620 300 0 0 {name=l154 lab=GRAY9}
C {lab_pin.sym} 2620 320 0 0 {name=l155 lab=EN_SIG}
C {lab_pin.sym} 2620 340 0 0 {name=l156 lab=ENB_SIG}
C {lab_pin.sym} 2620 360 0 0 {name=l157 lab=RSEL}
C {lab_pin.sym} 2620 380 0 0 {name=l158 lab=RBL19}
