v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second stage} 0 -420 0 0 0.4 0.4 {}
T {W/L 0.3/1.2, near the W/L of the mirror: OUT1 trips it close to where MIR sits, so the pair has little} 160 -330 0 0 0.2 0.2 {}
T {systematic offset and M1 keeps the headroom of M2. A stronger device moves the trip with the FD level} 160 -315 0 0 0.2 0.2 {}
T {and a weaker one puts M1 in triode at fs_hot. The small gate keeps OUT1 light: a heavier OUT1} 160 -300 0 0 0.2 0.2 {}
T {slows the pair's trip more at the low end of FD's swing (1/4 gave 0.32 us more t_d 300 mV down at tt)} 160 -285 0 0 0.2 0.2 {}
T {W/L 1/10: leaf of the 1:20 VBN_SS mirror, V_GS above 4 U_T at ff_hot} 160 -180 0 0 0.2 0.2 {}
T {C_BL 4.75 x 4.75 um, 34 fF: with the bank's input sets the noise bandwidth, while the 12.5 nA sink} 360 -250 0 0 0.2 0.2 {}
T {still pulls OUT2 below VDD/2 within 3.5 us of the reset step at ff_hot, 2.4 us before WEN_RST} 360 -235 0 0 0.2 0.2 {}
T {5 x 5 um, 38 fF local decoupling: holds VBN_SS against column-wide OUT2 edges} -240 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=OUT1}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=VBN_SS}
C {opin.sym} -100 -380 0 0 {name=p5 lab=OUT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MP l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -300 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=OUT1}
C {lab_pin.sym} 120 -270 0 1 {name=l4 lab=OUT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MN l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l5 lab=OUT2}
C {lab_pin.sym} 120 -150 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 80 -150 0 0 {name=l7 lab=VBN_SS}
C {lab_pin.sym} 120 -120 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 330 -220 0 0 {name=CBL model=cap_cmim w=4.75e-6 l=4.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 330 -250 0 1 {name=l9 lab=OUT2}
C {lab_pin.sym} 330 -190 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -60 -160 0 0 {name=CDEC model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -190 0 1 {name=l11 lab=VBN_SS}
C {lab_pin.sym} -60 -130 0 1 {name=l12 lab=VSS}
