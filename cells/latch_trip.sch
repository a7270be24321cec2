v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trip buffer} 0 -420 0 0 0.4 0.4 {}
T {W/L 0.15/0.13: enable NOR, switches once a window} 60 -270 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: enable NOR} 60 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: enable NOR} 60 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: enable NOR} 60 150 0 0 0.15 0.15 {}
T {W/L 0.15/10: cuts the stage while both WEN are low, no crowbar in auto-zero} 620 -270 0 0 0.15 0.15 {}
T {W/L 0.15/10: 12 nA with OUT2 at mid-rail, ss_cold} 620 -130 0 0 0.15 0.15 {}
T {W/L 0.15/10: 12 nA with OUT2 at mid-rail, ss_cold} 620 10 0 0 0.15 0.15 {}
T {W/L 0.15/1: trips at 0.22 to 0.39 V of rising OUT2} 620 150 0 0 0.15 0.15 {}
T {W/L 0.15/1: trips at 0.22 to 0.39 V of rising OUT2} 620 290 0 0 0.15 0.15 {}
T {W/L 0.15/2: hysteresis of 0.10 to 0.18 V} 1180 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: holds the tripped state while idle} 1180 150 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: squares the slow edge of Y} 1740 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: squares the slow edge of Y} 1740 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: drives two enable gates} 2300 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: drives two enable gates} 2300 10 0 0 0.15 0.15 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=OUT2}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=WEN_RST}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=WEN_SIG}
C {opin.sym} -300 -280 0 0 {name=p6 lab=OUT2_LOW}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MPI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=WEN_RST}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=IDLE}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=WEN_SIG}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=IDLE}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=WEN_RST}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=IDLE}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=WEN_SIG}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -260 0 0 {name=MPC l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 540 -260 0 0 {name=l18 lab=IDLE}
C {lab_pin.sym} 580 -290 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -260 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=MP1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -90 0 1 {name=l21 lab=px}
C {lab_pin.sym} 540 -120 0 0 {name=l22 lab=OUT2}
C {lab_pin.sym} 580 -150 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 580 -120 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=MP2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 540 20 0 0 {name=l26 lab=OUT2}
C {lab_pin.sym} 580 -10 0 1 {name=l27 lab=px}
C {lab_pin.sym} 580 20 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MN2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 540 160 0 0 {name=l30 lab=OUT2}
C {lab_pin.sym} 580 190 0 1 {name=l31 lab=nx}
C {lab_pin.sym} 580 160 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=MN1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 270 0 1 {name=l33 lab=nx}
C {lab_pin.sym} 540 300 0 0 {name=l34 lab=OUT2}
C {lab_pin.sym} 580 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 580 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=MPH l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -90 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1100 -120 0 0 {name=l38 lab=Y}
C {lab_pin.sym} 1140 -150 0 1 {name=l39 lab=px}
C {lab_pin.sym} 1140 -120 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 160 0 0 {name=MNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l41 lab=Y}
C {lab_pin.sym} 1100 160 0 0 {name=l42 lab=IDLE}
C {lab_pin.sym} 1140 190 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1140 160 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -120 0 0 {name=MPT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -90 0 1 {name=l45 lab=TRIP}
C {lab_pin.sym} 1660 -120 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 1700 -150 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1700 -120 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 20 0 0 {name=MNT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -10 0 1 {name=l49 lab=TRIP}
C {lab_pin.sym} 1660 20 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 1700 50 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1700 20 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -120 0 0 {name=MPL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -90 0 1 {name=l53 lab=OUT2_LOW}
C {lab_pin.sym} 2220 -120 0 0 {name=l54 lab=TRIP}
C {lab_pin.sym} 2260 -150 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2260 -120 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 20 0 0 {name=MNL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -10 0 1 {name=l57 lab=OUT2_LOW}
C {lab_pin.sym} 2220 20 0 0 {name=l58 lab=TRIP}
C {lab_pin.sym} 2260 50 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2260 20 0 1 {name=l60 lab=VSS}
