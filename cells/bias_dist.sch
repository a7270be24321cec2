v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution} 0 -60 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 40 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 60 0 0 {name=p4 lab=VBP}
C {ipin.sym} -300 80 0 0 {name=p5 lab=VBPC}
C {opin.sym} -300 100 0 0 {name=p6 lab=VBN_TAIL}
C {opin.sym} -300 120 0 0 {name=p7 lab=VBN_SS}
C {opin.sym} -300 140 0 0 {name=p8 lab=IMON}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
T {enable inverter, static} 60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MIN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=MPT l=4u w=1.96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 130 0 1 {name=l9 lab=ST}
C {lab_pin.sym} 430 100 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 470 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 470 100 0 1 {name=l12 lab=VDD}
T {W/L 1.96/4, 2 % under the reference's 2/4. The diode's leaf sits lower than a copy's (75 against 81 mV at tt),} 510 40 0 0 0.2 0.2 {}
T {so each copy carries 2 % over a tenth of the diode, and the pad then reads the master} 510 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=MPCT l=1u w=7.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 7.84/1: four times MPT's W, as MPCA to MPA, so ST sits at SA} 510 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 330 0 1 {name=l13 lab=VBN_TAIL}
C {lab_pin.sym} 430 300 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 470 270 0 1 {name=l15 lab=ST}
C {lab_pin.sym} 470 300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 500 0 0 {name=MNTC l=1u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=l17 lab=VBN_TAIL}
C {lab_pin.sym} 430 500 0 0 {name=l18 lab=VBN_TAIL}
C {lab_pin.sym} 470 530 0 1 {name=l19 lab=TAIL_LEAF}
C {lab_pin.sym} 470 500 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 650 0 0 {name=MNT l=10u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 620 0 1 {name=l45 lab=TAIL_LEAF}
C {lab_pin.sym} 430 650 0 0 {name=l46 lab=VBN_TAIL}
C {lab_pin.sym} 470 680 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 470 650 0 1 {name=l48 lab=VSS}
T {ten copies of the tail's 4/1 over 1/10 stack, 1:10 to each 25 nA tail} 510 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPS l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 2/4: 1:1 with the reference, 250 nA into the sink diodes} 960 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 130 0 1 {name=l21 lab=SS}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 920 70 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPCS l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 8/1: cascode as in the reference} 960 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 330 0 1 {name=l25 lab=VBN_SS}
C {lab_pin.sym} 880 300 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 920 270 0 1 {name=l27 lab=SS}
C {lab_pin.sym} 920 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=MNS l=10u w=1u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l29 lab=VBN_SS}
C {lab_pin.sym} 880 550 0 0 {name=l30 lab=VBN_SS}
C {lab_pin.sym} 920 580 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 550 0 1 {name=l32 lab=VSS}
T {twenty sink leaves, 1:20 to each 12.5 nA sink} 960 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 350 0 0 {name=MNIR l=2u w=0.5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 320 0 1 {name=l33 lab=IMON}
C {lab_pin.sym} 1330 350 0 0 {name=l34 lab=IMON}
C {lab_pin.sym} 1370 380 0 1 {name=l35 lab=PAD_TAIL}
C {lab_pin.sym} 1370 350 0 1 {name=l36 lab=VSS}
T {twenty copies of the comparator's 0.5/2 M1 at its current density.} 1410 290 0 0 0.2 0.2 {}
T {With the pad at 0.6 V the stack below sits where the tails sit} 1410 305 0 0 0.2 0.2 {}
T {with FD at 0.6 V, the middle of the swing, so the trim centres it} 1410 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 500 0 0 {name=MNIC l=1u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 470 0 1 {name=l49 lab=PAD_TAIL}
C {lab_pin.sym} 1330 500 0 0 {name=l50 lab=VBN_TAIL}
C {lab_pin.sym} 1370 530 0 1 {name=l51 lab=PAD_LEAF}
C {lab_pin.sym} 1370 500 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 650 0 0 {name=MNI l=10u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 620 0 1 {name=l53 lab=PAD_LEAF}
C {lab_pin.sym} 1330 650 0 0 {name=l54 lab=VBN_TAIL}
C {lab_pin.sym} 1370 680 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1370 650 0 1 {name=l56 lab=VSS}
T {pad copy of ten tail stacks} 1410 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 550 0 0 {name=MET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l37 lab=VBN_TAIL}
C {lab_pin.sym} 1780 550 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 1820 580 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 550 0 1 {name=l40 lab=VSS}
T {minimum length, 0.13 nA leakage at ff_hot} 1860 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 550 0 0 {name=MES l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 520 0 1 {name=l41 lab=VBN_SS}
C {lab_pin.sym} 2230 550 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 2270 580 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2270 550 0 1 {name=l44 lab=VSS}
