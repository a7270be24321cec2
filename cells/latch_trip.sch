v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trip buffer} 0 -420 0 0 0.4 0.4 {}
T {With OUT2 already high as WEN rises, SENSE falls on the sink alone, so the first count must stay on the bus for 150 ns after WEN rises} 0 -380 0 0 0.2 0.2 {}
T {W/L 0.15/0.13: idle NOR} 60 -270 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: idle NOR} 60 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: idle NOR} 60 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: idle NOR} 60 150 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: drives two gates} 620 -270 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: drives two gates} 620 -130 0 0 0.15 0.15 {}
T {W/L 0.15/0.5: under 1 fF on OUT2, trips at 0.76 to 1.16 V where it carries less than the sink} 620 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: holds SENSE high while idle, so the bank reads not tripped at once} 620 150 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: no sink current while both WEN are low} 1180 -270 0 0 0.15 0.15 {}
T {W/L 0.3/10, two in series: 1.6 to 5.8 nA from VBN_SS, the crowbar limit} 1180 -130 0 0 0.15 0.15 {}
T {W/L 0.3/10: the stack spreads less over the corners than one narrow leaf} 1180 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: latches the trip until both WEN fall} 1180 150 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: small gate keeps SENSE fast} 1740 -270 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: opens once tripped, so no current flows after the trip} 1740 -130 0 0 0.15 0.15 {}
T {W/L 0.15/10: limits the crowbar while SENSE falls} 1740 10 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: clears the trip while idle} 1740 150 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: drives two enable gates} 2300 -270 0 0 0.15 0.15 {}
T {W/L 0.15/0.13: drives two enable gates} 2300 -130 0 0 0.15 0.15 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=OUT2}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=VBN_SS}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=WEN_RST}
C {ipin.sym} -300 -280 0 0 {name=p6 lab=WEN_SIG}
C {opin.sym} -300 -260 0 0 {name=p7 lab=OUT2_LOW}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -260 0 0 {name=MPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l17 lab=ACTIVE}
C {lab_pin.sym} 540 -260 0 0 {name=l18 lab=IDLE}
C {lab_pin.sym} 580 -290 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -260 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -120 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 1 {name=l21 lab=ACTIVE}
C {lab_pin.sym} 540 -120 0 0 {name=l22 lab=IDLE}
C {lab_pin.sym} 580 -90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 580 -120 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=MPIN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 1 {name=l25 lab=SENSE}
C {lab_pin.sym} 540 20 0 0 {name=l26 lab=OUT2}
C {lab_pin.sym} 580 -10 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 580 20 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 160 0 0 {name=MPS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l29 lab=SENSE}
C {lab_pin.sym} 540 160 0 0 {name=l30 lab=ACTIVE}
C {lab_pin.sym} 580 130 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 580 160 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -260 0 0 {name=MNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -290 0 1 {name=l33 lab=SENSE}
C {lab_pin.sym} 1100 -260 0 0 {name=l34 lab=ACTIVE}
C {lab_pin.sym} 1140 -230 0 1 {name=l35 lab=SINK}
C {lab_pin.sym} 1140 -260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -120 0 0 {name=MNL1 l=10u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -150 0 1 {name=l37 lab=SINK}
C {lab_pin.sym} 1100 -120 0 0 {name=l38 lab=VBN_SS}
C {lab_pin.sym} 1140 -90 0 1 {name=l39 lab=STACK}
C {lab_pin.sym} 1140 -120 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 20 0 0 {name=MNL2 l=10u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -10 0 1 {name=l41 lab=STACK}
C {lab_pin.sym} 1100 20 0 0 {name=l42 lab=VBN_SS}
C {lab_pin.sym} 1140 50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1140 20 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 160 0 0 {name=MNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l45 lab=SINK}
C {lab_pin.sym} 1100 160 0 0 {name=l46 lab=TRIP}
C {lab_pin.sym} 1140 190 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1140 160 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -260 0 0 {name=MPT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l49 lab=TRIP}
C {lab_pin.sym} 1660 -260 0 0 {name=l50 lab=SENSE}
C {lab_pin.sym} 1700 -290 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1700 -260 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -120 0 0 {name=MNT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -150 0 1 {name=l53 lab=TRIP}
C {lab_pin.sym} 1660 -120 0 0 {name=l54 lab=SENSE}
C {lab_pin.sym} 1700 -90 0 1 {name=l55 lab=SHUT}
C {lab_pin.sym} 1700 -120 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 20 0 0 {name=MNL3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -10 0 1 {name=l57 lab=SHUT}
C {lab_pin.sym} 1660 20 0 0 {name=l58 lab=VBN_SS}
C {lab_pin.sym} 1700 50 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1700 20 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 160 0 0 {name=MNC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l61 lab=TRIP}
C {lab_pin.sym} 1660 160 0 0 {name=l62 lab=IDLE}
C {lab_pin.sym} 1700 190 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1700 160 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -260 0 0 {name=MPO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -230 0 1 {name=l65 lab=OUT2_LOW}
C {lab_pin.sym} 2220 -260 0 0 {name=l66 lab=TRIP}
C {lab_pin.sym} 2260 -290 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2260 -260 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -120 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -150 0 1 {name=l69 lab=OUT2_LOW}
C {lab_pin.sym} 2220 -120 0 0 {name=l70 lab=TRIP}
C {lab_pin.sym} 2260 -90 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2260 -120 0 1 {name=l72 lab=VSS}
