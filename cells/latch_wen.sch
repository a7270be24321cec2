v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write enable} 0 -420 0 0 0.4 0.4 {}
T {W/L 0.15/10: slow d1 rise keeps LATEB late after WEN falls} 60 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: short NMOS, long ones leak through the gate} 60 10 0 0 0.15 0.15 {}
T {W/L 0.15/10: charges CD, sets the load pulse width} 620 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.5: discharges CD in a few ns} 620 10 0 0 0.15 0.15 {}
T {CD 4 x 4 um, 24 fF: with MPD2 sets the load pulse width} 820 -50 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: squares the slow edge of d2} 1180 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: squares the slow edge of d2} 1180 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: OAI21, ns edges into 5 fF} 1740 -270 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: OAI21} 2300 -270 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: OAI21} 2300 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: OAI21} 1740 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: OAI21} 1740 150 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: OAI21} 2300 150 0 0 0.15 0.15 {}
T {W/L 0.3/0.13: drives 20 gates of the word} 2860 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: drives 20 gates of the word} 2860 10 0 0 0.15 0.15 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=WEN}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=OUT2_LOW}
C {opin.sym} -300 -300 0 0 {name=p5 lab=EN}
C {opin.sym} -300 -280 0 0 {name=p6 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPD1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=WEN}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MND1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l5 lab=d1}
C {lab_pin.sym} -20 20 0 0 {name=l6 lab=WEN}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=MPD2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -90 0 1 {name=l9 lab=d2}
C {lab_pin.sym} 540 -120 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 580 -150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 -120 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MND2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -10 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 540 20 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 580 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 580 20 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 -40 0 0 {name=CD model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -70 0 1 {name=l17 lab=d2}
C {lab_pin.sym} 760 -10 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=MPD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -90 0 1 {name=l19 lab=LATEB}
C {lab_pin.sym} 1100 -120 0 0 {name=l20 lab=d2}
C {lab_pin.sym} 1140 -150 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1140 -120 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 20 0 0 {name=MND3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -10 0 1 {name=l23 lab=LATEB}
C {lab_pin.sym} 1100 20 0 0 {name=l24 lab=d2}
C {lab_pin.sym} 1140 50 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1140 20 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -260 0 0 {name=MPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l27 lab=ENB}
C {lab_pin.sym} 1660 -260 0 0 {name=l28 lab=WEN}
C {lab_pin.sym} 1700 -290 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1700 -260 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -260 0 0 {name=MPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -230 0 1 {name=l31 lab=k}
C {lab_pin.sym} 2220 -260 0 0 {name=l32 lab=OUT2_LOW}
C {lab_pin.sym} 2260 -290 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2260 -260 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -120 0 0 {name=MPL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -90 0 1 {name=l35 lab=ENB}
C {lab_pin.sym} 2220 -120 0 0 {name=l36 lab=LATEB}
C {lab_pin.sym} 2260 -150 0 1 {name=l37 lab=k}
C {lab_pin.sym} 2260 -120 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 20 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -10 0 1 {name=l39 lab=ENB}
C {lab_pin.sym} 1660 20 0 0 {name=l40 lab=WEN}
C {lab_pin.sym} 1700 50 0 1 {name=l41 lab=m}
C {lab_pin.sym} 1700 20 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 160 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l43 lab=m}
C {lab_pin.sym} 1660 160 0 0 {name=l44 lab=OUT2_LOW}
C {lab_pin.sym} 1700 190 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1700 160 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 160 0 0 {name=MNL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 130 0 1 {name=l47 lab=m}
C {lab_pin.sym} 2220 160 0 0 {name=l48 lab=LATEB}
C {lab_pin.sym} 2260 190 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2260 160 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -120 0 0 {name=MPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -90 0 1 {name=l51 lab=EN}
C {lab_pin.sym} 2780 -120 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 2820 -150 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2820 -120 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 20 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -10 0 1 {name=l55 lab=EN}
C {lab_pin.sym} 2780 20 0 0 {name=l56 lab=ENB}
C {lab_pin.sym} 2820 50 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2820 20 0 1 {name=l58 lab=VSS}
