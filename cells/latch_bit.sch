v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch bit} 0 -420 0 0 0.4 0.4 {}
T {W/L 0.15/0.13: minimum load on the GRAY line} 60 -270 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: write gate, minimum size} 60 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: write gate, minimum size} 60 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: minimum load on the GRAY line} 60 150 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: drives only the keeper and the read gate} 620 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: drives only the keeper and the read gate} 620 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: clocked keeper, never fights the write} 1180 -270 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: keeper gate, off while writing} 1180 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: keeper gate, off while writing} 1180 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: clocked keeper, never fights the write} 1180 150 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: L minimum, longer NMOS leak more here} 1740 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: pulls RBL fully low within 0.3 us at every corner} 1740 10 0 0 0.15 0.15 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=D}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=EN}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=ENB}
C {ipin.sym} -300 -280 0 0 {name=p6 lab=RSEL}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=RBL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=X}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=a}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=X}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=b}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=b}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=D}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=MPQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -90 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 540 -120 0 0 {name=l18 lab=X}
C {lab_pin.sym} 580 -150 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -120 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MNQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -10 0 1 {name=l21 lab=Q}
C {lab_pin.sym} 540 20 0 0 {name=l22 lab=X}
C {lab_pin.sym} 580 50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 580 20 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -260 0 0 {name=MPK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l25 lab=c}
C {lab_pin.sym} 1100 -260 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 1140 -290 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1140 -260 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=MPKE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -90 0 1 {name=l29 lab=X}
C {lab_pin.sym} 1100 -120 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1140 -150 0 1 {name=l31 lab=c}
C {lab_pin.sym} 1140 -120 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 20 0 0 {name=MNKE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -10 0 1 {name=l33 lab=X}
C {lab_pin.sym} 1100 20 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 1140 50 0 1 {name=l35 lab=e}
C {lab_pin.sym} 1140 20 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 160 0 0 {name=MNK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l37 lab=e}
C {lab_pin.sym} 1100 160 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 1140 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1140 160 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -120 0 0 {name=MNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -150 0 1 {name=l41 lab=RBL}
C {lab_pin.sym} 1660 -120 0 0 {name=l42 lab=RSEL}
C {lab_pin.sym} 1700 -90 0 1 {name=l43 lab=r}
C {lab_pin.sym} 1700 -120 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 20 0 0 {name=MNR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -10 0 1 {name=l45 lab=r}
C {lab_pin.sym} 1660 20 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 1700 50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1700 20 0 1 {name=l48 lab=VSS}
