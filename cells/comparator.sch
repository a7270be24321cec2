v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -440 0 0 {name=p3 lab=FD}
C {ipin.sym} -600 -420 0 0 {name=p4 lab=RAMP}
C {ipin.sym} -600 -400 0 0 {name=p5 lab=AZ}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=VBN_TAIL}
C {opin.sym} -600 -340 0 0 {name=p8 lab=OUT1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=FD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W/L 0.3/1: C_gs 0.32 fF at 12.5 nA against 0.82 fF at 0.5/2, so the tail pulls FD less between rest and trip.} 60 -75 0 0 0.2 0.2 {}
T {V_GS stays near that of 0.5/2, so the pair keeps its saturation margin at ss_cold and fs_hot.} 60 -60 0 0 0.2 0.2 {}
T {Narrower gates leak more into FD (0.15 um leaks 1.6 to 3 times as much at ff_hot)} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=MIR}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=RAMP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {W/L 0.3/1: matches M1} 360 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=OUT1}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=MIR}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l13 lab=MIR}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=MIR}
C {lab_pin.sym} 320 -230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=VDD}
T {W/L 0.5/2: small mirror node for a fast} 360 -260 0 0 0.2 0.2 {}
T {mirror pole, V_SG under 0.4 V at ss_cold} 360 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 130 200 0 0 {name=l18 lab=VBN_TAIL}
C {lab_pin.sym} 170 230 0 1 {name=l19 lab=LEAF}
C {lab_pin.sym} 170 200 0 1 {name=l20 lab=VSS}
T {W/L 4/1: shields the leaf from the tail node, which follows FD.} 210 140 0 0 0.2 0.2 {}
T {Forty times the leaf's W/L, so the leaf runs at a V_DS of a few U_T and the tail} 210 155 0 0 0.2 0.2 {}
T {moves 3.2% or less over the 300 mV FD swing (a bare 1/10 leaf moved 11%)} 210 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 350 0 0 {name=M5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 320 0 1 {name=l25 lab=LEAF}
C {lab_pin.sym} 130 350 0 0 {name=l26 lab=VBN_TAIL}
C {lab_pin.sym} 170 380 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 170 350 0 1 {name=l28 lab=VSS}
T {W/L 1/10: one leaf of the 1:10 VBN_TAIL mirror, 25 nA.} 210 300 0 0 0.2 0.2 {}
T {10 um2 keeps tail sigma at 3.4% or less, and V_GS stays above 4 U_T at ff_hot} 210 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MAZ l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l21 lab=OUT1}
C {lab_pin.sym} -320 0 0 0 {name=l22 lab=AZ}
C {lab_pin.sym} -280 30 0 1 {name=l23 lab=FD}
C {lab_pin.sym} -280 0 0 1 {name=l24 lab=VSS}
T {W/L 0.3/1: L = 1 um because shorter devices have a higher threshold here.} -560 -90 0 0 0.2 0.2 {}
T {0.15 um would save 0.17 pA at ff_hot but double the on-resistance at ss_cold,} -560 -75 0 0 0.2 0.2 {}
T {where the loop keeps 72 deg with FD 30 mV high. Pedestal 5 mV at ff_hot} -560 -60 0 0 0.2 0.2 {}
T {No dummy on FD. An on dummy tunnels 15 pA into FD at tt} -560 -30 0 0 0.2 0.2 {}
T {once FD drops 270 mV, and the narrow switch injects only a few mV} -560 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -450 400 0 0 {name=CFD model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -450 370 0 1 {name=l29 lab=FD}
C {lab_pin.sym} -450 430 0 1 {name=l30 lab=VSS}
T {14 x 14 um, about 295 fF. The tail node follows FD at the trips but RAMP at rest, and pulls the} -400 380 0 0 0.2 0.2 {}
T {floating FD through M1's gate by a share of the step that falls as 1/C_FD. At 10 x 10 um the} -400 395 0 0 0.2 0.2 {}
T {CDS error at tt and 300 mV was 3.3 LSB with the 0.5/2 pair and the 1/4 second stage} -400 410 0 0 0.2 0.2 {}
