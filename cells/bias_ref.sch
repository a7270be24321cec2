v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier reference} 0 -60 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 40 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 60 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -300 80 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -300 100 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -300 120 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -300 140 0 0 {name=p8 lab=TRIM0}
C {opin.sym} -300 160 0 0 {name=p9 lab=VBP}
C {opin.sym} -300 180 0 0 {name=p10 lab=VBPC}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=MPA l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 130 0 1 {name=l9 lab=SA}
C {lab_pin.sym} 430 100 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 470 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 470 100 0 1 {name=l12 lab=VDD}
T {W/L 2/4: V_SG 0.43 V at tt, copied in bias_dist} 510 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=MPCA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l13 lab=NC}
C {lab_pin.sym} 430 300 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 470 270 0 1 {name=l15 lab=SA}
C {lab_pin.sym} 470 300 0 1 {name=l16 lab=VDD}
T {W/L 8/1: cascode, low V_SG leaves MPA 0.15 V or more} 510 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 550 0 0 {name=MC1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 520 0 1 {name=l17 lab=NC}
C {lab_pin.sym} 430 550 0 0 {name=l18 lab=NC}
C {lab_pin.sym} 470 580 0 1 {name=l19 lab=NA}
C {lab_pin.sym} 470 550 0 1 {name=l20 lab=VSS}
T {cascode pair with the same ratio K} 510 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 750 0 0 {name=M1 l=5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 720 0 1 {name=l21 lab=NA}
C {lab_pin.sym} 430 750 0 0 {name=l22 lab=NA}
C {lab_pin.sym} 470 780 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 470 750 0 1 {name=l24 lab=VSS}
T {W/L 10/5: weak inversion at the master current} 510 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPB l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l25 lab=SB}
C {lab_pin.sym} 880 100 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 920 70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPCB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 920 270 0 1 {name=l31 lab=SB}
C {lab_pin.sym} 920 300 0 1 {name=l32 lab=VDD}
T {mirror diode taken at the cascode drain} 960 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=MC2 l=2u w=5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 880 550 0 0 {name=l34 lab=NC}
C {lab_pin.sym} 920 580 0 1 {name=l35 lab=D2}
C {lab_pin.sym} 920 550 0 1 {name=l36 lab=VSS}
T {holds V_DS of M2 at that of M1, so the current does not follow VDD} 960 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M2 l=5u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 880 750 0 0 {name=l38 lab=NA}
C {lab_pin.sym} 920 780 0 1 {name=l39 lab=NR}
C {lab_pin.sym} 920 750 0 1 {name=l40 lab=VSS}
T {K = 8, bulk on VSS so R holds U_T ln K} 960 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 100 0 0 {name=MPD l=10u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 130 0 1 {name=l41 lab=VBPC}
C {lab_pin.sym} 1330 100 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 1370 70 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1370 100 0 1 {name=l44 lab=VDD}
T {W/L 0.25/10: V_SG about 0.53 V keeps MPA and MPCB saturated} 1410 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 750 0 0 {name=M3 l=5u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 720 0 1 {name=l45 lab=VBPC}
C {lab_pin.sym} 1330 750 0 0 {name=l46 lab=NA}
C {lab_pin.sym} 1370 780 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1370 750 0 1 {name=l48 lab=VSS}
T {sets the cascode bias current} 1410 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 950 0 0 {name=RF w=0.5e-6 l=393.619e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 920 0 1 {name=l49 lab=NR}
C {lab_pin.sym} 1800 980 0 1 {name=l50 lab=N4}
T {fixed part, 202.4 kohm: 250 nA at code 16 at tt} 1860 905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1150 0 0 {name=R4 w=0.5e-6 l=91.020e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1120 0 1 {name=l51 lab=N4}
C {lab_pin.sym} 1800 1180 0 1 {name=l52 lab=N3}
T {16 LSB, 46.91 kohm} 1860 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1150 0 0 {name=MT4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1120 0 1 {name=l53 lab=N4}
C {lab_pin.sym} 2230 1150 0 0 {name=l54 lab=TRIM4}
C {lab_pin.sym} 2270 1180 0 1 {name=l55 lab=N3}
C {lab_pin.sym} 2270 1150 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 1350 0 0 {name=R3 w=0.5e-6 l=45.374e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1320 0 1 {name=l57 lab=N3}
C {lab_pin.sym} 1800 1380 0 1 {name=l58 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1350 0 0 {name=MT3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1320 0 1 {name=l59 lab=N3}
C {lab_pin.sym} 2230 1350 0 0 {name=l60 lab=TRIM3}
C {lab_pin.sym} 2270 1380 0 1 {name=l61 lab=N2}
C {lab_pin.sym} 2270 1350 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 1550 0 0 {name=R2 w=0.5e-6 l=22.551e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1520 0 1 {name=l63 lab=N2}
C {lab_pin.sym} 1800 1580 0 1 {name=l64 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1550 0 0 {name=MT2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1520 0 1 {name=l65 lab=N2}
C {lab_pin.sym} 2230 1550 0 0 {name=l66 lab=TRIM2}
C {lab_pin.sym} 2270 1580 0 1 {name=l67 lab=N1}
C {lab_pin.sym} 2270 1550 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 1750 0 0 {name=R1 w=0.5e-6 l=11.139e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1720 0 1 {name=l69 lab=N1}
C {lab_pin.sym} 1800 1780 0 1 {name=l70 lab=N0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1750 0 0 {name=MT1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1720 0 1 {name=l71 lab=N1}
C {lab_pin.sym} 2230 1750 0 0 {name=l72 lab=TRIM1}
C {lab_pin.sym} 2270 1780 0 1 {name=l73 lab=N0}
C {lab_pin.sym} 2270 1750 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 1950 0 0 {name=R0 w=0.5e-6 l=5.433e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1920 0 1 {name=l75 lab=N0}
C {lab_pin.sym} 1800 1980 0 1 {name=l76 lab=NG}
T {1 LSB, 2.93 kohm, a step of 1.0 to 1.5 % in the current} 1860 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1950 0 0 {name=MT0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1920 0 1 {name=l77 lab=N0}
C {lab_pin.sym} 2230 1950 0 0 {name=l78 lab=TRIM0}
C {lab_pin.sym} 2270 1980 0 1 {name=l79 lab=NG}
C {lab_pin.sym} 2270 1950 0 1 {name=l80 lab=VSS}
T {W/L 8/0.13: about 110 ohm on at ss 1.08 V, 4% of an LSB} 2310 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2150 0 0 {name=MEG l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 2120 0 1 {name=l81 lab=NG}
C {lab_pin.sym} 2230 2150 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 2270 2180 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2270 2150 0 1 {name=l84 lab=VSS}
T {opens the string while disabled, so M2 stops leaking} 2310 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=MSE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l85 lab=SE}
C {lab_pin.sym} 2680 100 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 2720 70 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2720 100 0 1 {name=l88 lab=VDD}
T {start-up off while disabled} 2760 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=MSI l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 330 0 1 {name=l89 lab=NC}
C {lab_pin.sym} 2680 300 0 0 {name=l90 lab=X}
C {lab_pin.sym} 2720 270 0 1 {name=l91 lab=SE}
C {lab_pin.sym} 2720 300 0 1 {name=l92 lab=VDD}
T {injects into NC while X is low} 2760 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 100 0 0 {name=MSC l=4u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 130 0 1 {name=l93 lab=SC}
C {lab_pin.sym} 3130 100 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 3170 70 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 3170 100 0 1 {name=l96 lab=VDD}
T {one tenth copy pulls X up once running} 3210 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 300 0 0 {name=MSCC l=2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 330 0 1 {name=l97 lab=X}
C {lab_pin.sym} 3130 300 0 0 {name=l98 lab=VBPC}
C {lab_pin.sym} 3170 270 0 1 {name=l99 lab=SC}
C {lab_pin.sym} 3170 300 0 1 {name=l100 lab=VDD}
T {cascoded, so a high VBPC also counts as dead} 3210 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 550 0 0 {name=MSL l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 520 0 1 {name=l101 lab=X}
C {lab_pin.sym} 3130 550 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 3170 580 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3170 550 0 1 {name=l104 lab=VSS}
T {leaker, clamps X while disabled} 3210 505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 550 0 0 {name=CX model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 520 0 1 {name=l105 lab=X}
C {lab_pin.sym} 3600 580 0 1 {name=l106 lab=VSS}
T {96 fF holds X low through the supply ramp} 3660 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 100 0 0 {name=MEP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4070 130 0 1 {name=l107 lab=VBP}
C {lab_pin.sym} 4030 100 0 0 {name=l108 lab=EN}
C {lab_pin.sym} 4070 70 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 4070 100 0 1 {name=l110 lab=VDD}
T {shutdown clamps} 4110 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 100 0 0 {name=MEC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 130 0 1 {name=l111 lab=VBPC}
C {lab_pin.sym} 4480 100 0 0 {name=l112 lab=EN}
C {lab_pin.sym} 4520 70 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 4520 100 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 550 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4070 520 0 1 {name=l115 lab=NA}
C {lab_pin.sym} 4030 550 0 0 {name=l116 lab=ENB}
C {lab_pin.sym} 4070 580 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 4070 550 0 1 {name=l118 lab=VSS}
T {minimum length leaks least in this kit} 4110 505 0 0 0.2 0.2 {}
T {Segments sit below RF with the LSB at the bottom. Gate leakage of a closed switch then flows through at most 15 LSB of resistance.} 1800 2300 0 0 0.2 0.2 {}
