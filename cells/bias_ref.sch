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
C {sg13g2_pr/rppd.sym} -2280 950 0 0 {name=RF_1 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2280 920 0 1 {name=l1000 lab=NR}
C {lab_pin.sym} -2280 980 0 1 {name=l1001 lab=RF_1}
C {sg13g2_pr/rppd.sym} -2220 950 0 0 {name=RF_2 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2220 920 0 1 {name=l1002 lab=RF_1}
C {lab_pin.sym} -2220 980 0 1 {name=l1003 lab=RF_2}
C {sg13g2_pr/rppd.sym} -2160 950 0 0 {name=RF_3 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2160 920 0 1 {name=l1004 lab=RF_2}
C {lab_pin.sym} -2160 980 0 1 {name=l1005 lab=RF_3}
C {sg13g2_pr/rppd.sym} -2100 950 0 0 {name=RF_4 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2100 920 0 1 {name=l1006 lab=RF_3}
C {lab_pin.sym} -2100 980 0 1 {name=l1007 lab=RF_4}
C {sg13g2_pr/rppd.sym} -2040 950 0 0 {name=RF_5 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2040 920 0 1 {name=l1008 lab=RF_4}
C {lab_pin.sym} -2040 980 0 1 {name=l1009 lab=RF_5}
C {sg13g2_pr/rppd.sym} -1980 950 0 0 {name=RF_6 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1980 920 0 1 {name=l1010 lab=RF_5}
C {lab_pin.sym} -1980 980 0 1 {name=l1011 lab=RF_6}
C {sg13g2_pr/rppd.sym} -1920 950 0 0 {name=RF_7 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1920 920 0 1 {name=l1012 lab=RF_6}
C {lab_pin.sym} -1920 980 0 1 {name=l1013 lab=RF_7}
C {sg13g2_pr/rppd.sym} -1860 950 0 0 {name=RF_8 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1860 920 0 1 {name=l1014 lab=RF_7}
C {lab_pin.sym} -1860 980 0 1 {name=l1015 lab=RF_8}
C {sg13g2_pr/rppd.sym} -1800 950 0 0 {name=RF_9 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1800 920 0 1 {name=l1016 lab=RF_8}
C {lab_pin.sym} -1800 980 0 1 {name=l1017 lab=RF_9}
C {sg13g2_pr/rppd.sym} -1740 950 0 0 {name=RF_10 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1740 920 0 1 {name=l1018 lab=RF_9}
C {lab_pin.sym} -1740 980 0 1 {name=l1019 lab=RF_10}
C {sg13g2_pr/rppd.sym} -1680 950 0 0 {name=RF_11 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1680 920 0 1 {name=l1020 lab=RF_10}
C {lab_pin.sym} -1680 980 0 1 {name=l1021 lab=RF_11}
C {sg13g2_pr/rppd.sym} -1620 950 0 0 {name=RF_12 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1620 920 0 1 {name=l1022 lab=RF_11}
C {lab_pin.sym} -1620 980 0 1 {name=l1023 lab=RF_12}
C {sg13g2_pr/rppd.sym} -1560 950 0 0 {name=RF_13 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1560 920 0 1 {name=l1024 lab=RF_12}
C {lab_pin.sym} -1560 980 0 1 {name=l1025 lab=RF_13}
C {sg13g2_pr/rppd.sym} -1500 950 0 0 {name=RF_14 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1500 920 0 1 {name=l1026 lab=RF_13}
C {lab_pin.sym} -1500 980 0 1 {name=l1027 lab=RF_14}
C {sg13g2_pr/rppd.sym} -1440 950 0 0 {name=RF_15 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1440 920 0 1 {name=l1028 lab=RF_14}
C {lab_pin.sym} -1440 980 0 1 {name=l1029 lab=RF_15}
C {sg13g2_pr/rppd.sym} -1380 950 0 0 {name=RF_16 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1380 920 0 1 {name=l1030 lab=RF_15}
C {lab_pin.sym} -1380 980 0 1 {name=l1031 lab=RF_16}
C {sg13g2_pr/rppd.sym} -1320 950 0 0 {name=RF_17 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1320 920 0 1 {name=l1032 lab=RF_16}
C {lab_pin.sym} -1320 980 0 1 {name=l1033 lab=RF_17}
C {sg13g2_pr/rppd.sym} -1260 950 0 0 {name=RF_18 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1260 920 0 1 {name=l1034 lab=RF_17}
C {lab_pin.sym} -1260 980 0 1 {name=l1035 lab=RF_18}
C {sg13g2_pr/rppd.sym} -1200 950 0 0 {name=RF_19 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 920 0 1 {name=l1036 lab=RF_18}
C {lab_pin.sym} -1200 980 0 1 {name=l1037 lab=RF_19}
C {sg13g2_pr/rppd.sym} -1140 950 0 0 {name=RF_20 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1140 920 0 1 {name=l1038 lab=RF_19}
C {lab_pin.sym} -1140 980 0 1 {name=l1039 lab=RF_20}
C {sg13g2_pr/rppd.sym} -1080 950 0 0 {name=RF_21 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1080 920 0 1 {name=l1040 lab=RF_20}
C {lab_pin.sym} -1080 980 0 1 {name=l1041 lab=RF_21}
C {sg13g2_pr/rppd.sym} -1020 950 0 0 {name=RF_22 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1020 920 0 1 {name=l1042 lab=RF_21}
C {lab_pin.sym} -1020 980 0 1 {name=l1043 lab=RF_22}
C {sg13g2_pr/rppd.sym} -960 950 0 0 {name=RF_23 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -960 920 0 1 {name=l1044 lab=RF_22}
C {lab_pin.sym} -960 980 0 1 {name=l1045 lab=RF_23}
C {sg13g2_pr/rppd.sym} -900 950 0 0 {name=RF_24 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 920 0 1 {name=l1046 lab=RF_23}
C {lab_pin.sym} -900 980 0 1 {name=l1047 lab=RF_24}
C {sg13g2_pr/rppd.sym} -840 950 0 0 {name=RF_25 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 920 0 1 {name=l1048 lab=RF_24}
C {lab_pin.sym} -840 980 0 1 {name=l1049 lab=RF_25}
C {sg13g2_pr/rppd.sym} -780 950 0 0 {name=RF_26 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -780 920 0 1 {name=l1050 lab=RF_25}
C {lab_pin.sym} -780 980 0 1 {name=l1051 lab=RF_26}
C {sg13g2_pr/rppd.sym} -720 950 0 0 {name=RF_27 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -720 920 0 1 {name=l1052 lab=RF_26}
C {lab_pin.sym} -720 980 0 1 {name=l1053 lab=RF_27}
C {sg13g2_pr/rppd.sym} -660 950 0 0 {name=RF_28 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -660 920 0 1 {name=l1054 lab=RF_27}
C {lab_pin.sym} -660 980 0 1 {name=l1055 lab=RF_28}
C {sg13g2_pr/rppd.sym} -600 950 0 0 {name=RF_29 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 920 0 1 {name=l1056 lab=RF_28}
C {lab_pin.sym} -600 980 0 1 {name=l1057 lab=RF_29}
C {sg13g2_pr/rppd.sym} -540 950 0 0 {name=RF_30 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 920 0 1 {name=l1058 lab=RF_29}
C {lab_pin.sym} -540 980 0 1 {name=l1059 lab=RF_30}
C {sg13g2_pr/rppd.sym} -480 950 0 0 {name=RF_31 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 920 0 1 {name=l1060 lab=RF_30}
C {lab_pin.sym} -480 980 0 1 {name=l1061 lab=RF_31}
C {sg13g2_pr/rppd.sym} -420 950 0 0 {name=RF_32 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -420 920 0 1 {name=l1062 lab=RF_31}
C {lab_pin.sym} -420 980 0 1 {name=l1063 lab=RF_32}
C {sg13g2_pr/rppd.sym} -360 950 0 0 {name=RF_33 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 920 0 1 {name=l1064 lab=RF_32}
C {lab_pin.sym} -360 980 0 1 {name=l1065 lab=RF_33}
C {sg13g2_pr/rppd.sym} -300 950 0 0 {name=RF_34 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 920 0 1 {name=l1066 lab=RF_33}
C {lab_pin.sym} -300 980 0 1 {name=l1067 lab=RF_34}
C {sg13g2_pr/rppd.sym} -240 950 0 0 {name=RF_35 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 920 0 1 {name=l1068 lab=RF_34}
C {lab_pin.sym} -240 980 0 1 {name=l1069 lab=RF_35}
C {sg13g2_pr/rppd.sym} -180 950 0 0 {name=RF_36 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 920 0 1 {name=l1070 lab=RF_35}
C {lab_pin.sym} -180 980 0 1 {name=l1071 lab=RF_36}
C {sg13g2_pr/rppd.sym} -120 950 0 0 {name=RF_37 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 920 0 1 {name=l1072 lab=RF_36}
C {lab_pin.sym} -120 980 0 1 {name=l1073 lab=RF_37}
C {sg13g2_pr/rppd.sym} -60 950 0 0 {name=RF_38 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 920 0 1 {name=l1074 lab=RF_37}
C {lab_pin.sym} -60 980 0 1 {name=l1075 lab=RF_38}
C {sg13g2_pr/rppd.sym} 0 950 0 0 {name=RF_39 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 920 0 1 {name=l1076 lab=RF_38}
C {lab_pin.sym} 0 980 0 1 {name=l1077 lab=RF_39}
C {sg13g2_pr/rppd.sym} 60 950 0 0 {name=RF_40 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 920 0 1 {name=l1078 lab=RF_39}
C {lab_pin.sym} 60 980 0 1 {name=l1079 lab=RF_40}
C {sg13g2_pr/rppd.sym} 120 950 0 0 {name=RF_41 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 920 0 1 {name=l1080 lab=RF_40}
C {lab_pin.sym} 120 980 0 1 {name=l1081 lab=RF_41}
C {sg13g2_pr/rppd.sym} 180 950 0 0 {name=RF_42 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 920 0 1 {name=l1082 lab=RF_41}
C {lab_pin.sym} 180 980 0 1 {name=l1083 lab=RF_42}
C {sg13g2_pr/rppd.sym} 240 950 0 0 {name=RF_43 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 920 0 1 {name=l1084 lab=RF_42}
C {lab_pin.sym} 240 980 0 1 {name=l1085 lab=RF_43}
C {sg13g2_pr/rppd.sym} 300 950 0 0 {name=RF_44 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 920 0 1 {name=l1086 lab=RF_43}
C {lab_pin.sym} 300 980 0 1 {name=l1087 lab=RF_44}
C {sg13g2_pr/rppd.sym} 360 950 0 0 {name=RF_45 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 920 0 1 {name=l1088 lab=RF_44}
C {lab_pin.sym} 360 980 0 1 {name=l1089 lab=RF_45}
C {sg13g2_pr/rppd.sym} 420 950 0 0 {name=RF_46 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 920 0 1 {name=l1090 lab=RF_45}
C {lab_pin.sym} 420 980 0 1 {name=l1091 lab=RF_46}
C {sg13g2_pr/rppd.sym} 480 950 0 0 {name=RF_47 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 920 0 1 {name=l1092 lab=RF_46}
C {lab_pin.sym} 480 980 0 1 {name=l1093 lab=RF_47}
C {sg13g2_pr/rppd.sym} 540 950 0 0 {name=RF_48 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 920 0 1 {name=l1094 lab=RF_47}
C {lab_pin.sym} 540 980 0 1 {name=l1095 lab=RF_48}
C {sg13g2_pr/rppd.sym} 600 950 0 0 {name=RF_49 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 920 0 1 {name=l1096 lab=RF_48}
C {lab_pin.sym} 600 980 0 1 {name=l1097 lab=RF_49}
C {sg13g2_pr/rppd.sym} 660 950 0 0 {name=RF_50 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 920 0 1 {name=l1098 lab=RF_49}
C {lab_pin.sym} 660 980 0 1 {name=l1099 lab=RF_50}
C {sg13g2_pr/rppd.sym} 720 950 0 0 {name=RF_51 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 920 0 1 {name=l1100 lab=RF_50}
C {lab_pin.sym} 720 980 0 1 {name=l1101 lab=RF_51}
C {sg13g2_pr/rppd.sym} 780 950 0 0 {name=RF_52 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 920 0 1 {name=l1102 lab=RF_51}
C {lab_pin.sym} 780 980 0 1 {name=l1103 lab=RF_52}
C {sg13g2_pr/rppd.sym} 840 950 0 0 {name=RF_53 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 920 0 1 {name=l1104 lab=RF_52}
C {lab_pin.sym} 840 980 0 1 {name=l1105 lab=RF_53}
C {sg13g2_pr/rppd.sym} 900 950 0 0 {name=RF_54 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 920 0 1 {name=l1106 lab=RF_53}
C {lab_pin.sym} 900 980 0 1 {name=l1107 lab=RF_54}
C {sg13g2_pr/rppd.sym} 960 950 0 0 {name=RF_55 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 920 0 1 {name=l1108 lab=RF_54}
C {lab_pin.sym} 960 980 0 1 {name=l1109 lab=RF_55}
C {sg13g2_pr/rppd.sym} 1020 950 0 0 {name=RF_56 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 920 0 1 {name=l1110 lab=RF_55}
C {lab_pin.sym} 1020 980 0 1 {name=l1111 lab=RF_56}
C {sg13g2_pr/rppd.sym} 1080 950 0 0 {name=RF_57 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 920 0 1 {name=l1112 lab=RF_56}
C {lab_pin.sym} 1080 980 0 1 {name=l1113 lab=RF_57}
C {sg13g2_pr/rppd.sym} 1140 950 0 0 {name=RF_58 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 920 0 1 {name=l1114 lab=RF_57}
C {lab_pin.sym} 1140 980 0 1 {name=l1115 lab=RF_58}
C {sg13g2_pr/rppd.sym} 1200 950 0 0 {name=RF_59 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 920 0 1 {name=l1116 lab=RF_58}
C {lab_pin.sym} 1200 980 0 1 {name=l1117 lab=RF_59}
C {sg13g2_pr/rppd.sym} 1260 950 0 0 {name=RF_60 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 920 0 1 {name=l1118 lab=RF_59}
C {lab_pin.sym} 1260 980 0 1 {name=l1119 lab=RF_60}
C {sg13g2_pr/rppd.sym} 1320 950 0 0 {name=RF_61 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 920 0 1 {name=l1120 lab=RF_60}
C {lab_pin.sym} 1320 980 0 1 {name=l1121 lab=RF_61}
C {sg13g2_pr/rppd.sym} 1380 950 0 0 {name=RF_62 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 920 0 1 {name=l1122 lab=RF_61}
C {lab_pin.sym} 1380 980 0 1 {name=l1123 lab=RF_62}
C {sg13g2_pr/rppd.sym} 1440 950 0 0 {name=RF_63 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 920 0 1 {name=l1124 lab=RF_62}
C {lab_pin.sym} 1440 980 0 1 {name=l1125 lab=RF_63}
C {sg13g2_pr/rppd.sym} 1500 950 0 0 {name=RF_64 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 920 0 1 {name=l1126 lab=RF_63}
C {lab_pin.sym} 1500 980 0 1 {name=l1127 lab=RF_64}
C {sg13g2_pr/rppd.sym} 1560 950 0 0 {name=RF_65 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 920 0 1 {name=l1128 lab=RF_64}
C {lab_pin.sym} 1560 980 0 1 {name=l1129 lab=RF_65}
C {sg13g2_pr/rppd.sym} 1620 950 0 0 {name=RF_66 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 920 0 1 {name=l1130 lab=RF_65}
C {lab_pin.sym} 1620 980 0 1 {name=l1131 lab=RF_66}
C {sg13g2_pr/rppd.sym} 1680 950 0 0 {name=RF_67 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 920 0 1 {name=l1132 lab=RF_66}
C {lab_pin.sym} 1680 980 0 1 {name=l1133 lab=RF_67}
C {sg13g2_pr/rppd.sym} 1740 950 0 0 {name=RF_68 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 920 0 1 {name=l1134 lab=RF_67}
C {lab_pin.sym} 1740 980 0 1 {name=l1135 lab=RF_68}
C {sg13g2_pr/rppd.sym} 1800 950 0 0 {name=RF_69 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 920 0 1 {name=l1136 lab=RF_68}
C {lab_pin.sym} 1800 980 0 1 {name=l1137 lab=N4}
T {fixed part, 69 units (202 kohm): 250 nA at code 16 at tt} 1860 905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=R4_1 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1120 0 1 {name=l1138 lab=N4}
C {lab_pin.sym} 0 1180 0 1 {name=l1139 lab=R4_1}
C {sg13g2_pr/rppd.sym} 120 1150 0 0 {name=R4_2 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1120 0 1 {name=l1140 lab=R4_1}
C {lab_pin.sym} 120 1180 0 1 {name=l1141 lab=R4_2}
C {sg13g2_pr/rppd.sym} 240 1150 0 0 {name=R4_3 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1120 0 1 {name=l1142 lab=R4_2}
C {lab_pin.sym} 240 1180 0 1 {name=l1143 lab=R4_3}
C {sg13g2_pr/rppd.sym} 360 1150 0 0 {name=R4_4 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1120 0 1 {name=l1144 lab=R4_3}
C {lab_pin.sym} 360 1180 0 1 {name=l1145 lab=R4_4}
C {sg13g2_pr/rppd.sym} 480 1150 0 0 {name=R4_5 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1120 0 1 {name=l1146 lab=R4_4}
C {lab_pin.sym} 480 1180 0 1 {name=l1147 lab=R4_5}
C {sg13g2_pr/rppd.sym} 600 1150 0 0 {name=R4_6 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1120 0 1 {name=l1148 lab=R4_5}
C {lab_pin.sym} 600 1180 0 1 {name=l1149 lab=R4_6}
C {sg13g2_pr/rppd.sym} 720 1150 0 0 {name=R4_7 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1120 0 1 {name=l1150 lab=R4_6}
C {lab_pin.sym} 720 1180 0 1 {name=l1151 lab=R4_7}
C {sg13g2_pr/rppd.sym} 840 1150 0 0 {name=R4_8 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1120 0 1 {name=l1152 lab=R4_7}
C {lab_pin.sym} 840 1180 0 1 {name=l1153 lab=R4_8}
C {sg13g2_pr/rppd.sym} 960 1150 0 0 {name=R4_9 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1120 0 1 {name=l1154 lab=R4_8}
C {lab_pin.sym} 960 1180 0 1 {name=l1155 lab=R4_9}
C {sg13g2_pr/rppd.sym} 1080 1150 0 0 {name=R4_10 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1120 0 1 {name=l1156 lab=R4_9}
C {lab_pin.sym} 1080 1180 0 1 {name=l1157 lab=R4_10}
C {sg13g2_pr/rppd.sym} 1200 1150 0 0 {name=R4_11 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1120 0 1 {name=l1158 lab=R4_10}
C {lab_pin.sym} 1200 1180 0 1 {name=l1159 lab=R4_11}
C {sg13g2_pr/rppd.sym} 1320 1150 0 0 {name=R4_12 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1120 0 1 {name=l1160 lab=R4_11}
C {lab_pin.sym} 1320 1180 0 1 {name=l1161 lab=R4_12}
C {sg13g2_pr/rppd.sym} 1440 1150 0 0 {name=R4_13 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1120 0 1 {name=l1162 lab=R4_12}
C {lab_pin.sym} 1440 1180 0 1 {name=l1163 lab=R4_13}
C {sg13g2_pr/rppd.sym} 1560 1150 0 0 {name=R4_14 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1120 0 1 {name=l1164 lab=R4_13}
C {lab_pin.sym} 1560 1180 0 1 {name=l1165 lab=R4_14}
C {sg13g2_pr/rppd.sym} 1680 1150 0 0 {name=R4_15 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1120 0 1 {name=l1166 lab=R4_14}
C {lab_pin.sym} 1680 1180 0 1 {name=l1167 lab=R4_15}
C {sg13g2_pr/rppd.sym} 1800 1150 0 0 {name=R4_16 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1120 0 1 {name=l1168 lab=R4_15}
C {lab_pin.sym} 1800 1180 0 1 {name=l1169 lab=N3}
T {16 LSB} 1860 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1350 0 0 {name=R3_1 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1320 0 1 {name=l1170 lab=N3}
C {lab_pin.sym} 960 1380 0 1 {name=l1171 lab=R3_1}
C {sg13g2_pr/rppd.sym} 1080 1350 0 0 {name=R3_2 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1320 0 1 {name=l1172 lab=R3_1}
C {lab_pin.sym} 1080 1380 0 1 {name=l1173 lab=R3_2}
C {sg13g2_pr/rppd.sym} 1200 1350 0 0 {name=R3_3 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1320 0 1 {name=l1174 lab=R3_2}
C {lab_pin.sym} 1200 1380 0 1 {name=l1175 lab=R3_3}
C {sg13g2_pr/rppd.sym} 1320 1350 0 0 {name=R3_4 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1320 0 1 {name=l1176 lab=R3_3}
C {lab_pin.sym} 1320 1380 0 1 {name=l1177 lab=R3_4}
C {sg13g2_pr/rppd.sym} 1440 1350 0 0 {name=R3_5 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1320 0 1 {name=l1178 lab=R3_4}
C {lab_pin.sym} 1440 1380 0 1 {name=l1179 lab=R3_5}
C {sg13g2_pr/rppd.sym} 1560 1350 0 0 {name=R3_6 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1320 0 1 {name=l1180 lab=R3_5}
C {lab_pin.sym} 1560 1380 0 1 {name=l1181 lab=R3_6}
C {sg13g2_pr/rppd.sym} 1680 1350 0 0 {name=R3_7 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1320 0 1 {name=l1182 lab=R3_6}
C {lab_pin.sym} 1680 1380 0 1 {name=l1183 lab=R3_7}
C {sg13g2_pr/rppd.sym} 1800 1350 0 0 {name=R3_8 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1320 0 1 {name=l1184 lab=R3_7}
C {lab_pin.sym} 1800 1380 0 1 {name=l1185 lab=N2}
T {8 LSB} 1860 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1550 0 0 {name=R2_1 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1520 0 1 {name=l1186 lab=N2}
C {lab_pin.sym} 1440 1580 0 1 {name=l1187 lab=R2_1}
C {sg13g2_pr/rppd.sym} 1560 1550 0 0 {name=R2_2 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1520 0 1 {name=l1188 lab=R2_1}
C {lab_pin.sym} 1560 1580 0 1 {name=l1189 lab=R2_2}
C {sg13g2_pr/rppd.sym} 1680 1550 0 0 {name=R2_3 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1520 0 1 {name=l1190 lab=R2_2}
C {lab_pin.sym} 1680 1580 0 1 {name=l1191 lab=R2_3}
C {sg13g2_pr/rppd.sym} 1800 1550 0 0 {name=R2_4 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1520 0 1 {name=l1192 lab=R2_3}
C {lab_pin.sym} 1800 1580 0 1 {name=l1193 lab=N1}
T {4 LSB} 1860 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1750 0 0 {name=R1_1 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1720 0 1 {name=l1194 lab=N1}
C {lab_pin.sym} 1680 1780 0 1 {name=l1195 lab=R1_1}
C {sg13g2_pr/rppd.sym} 1800 1750 0 0 {name=R1_2 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1720 0 1 {name=l1196 lab=R1_1}
C {lab_pin.sym} 1800 1780 0 1 {name=l1197 lab=N0}
T {2 LSB} 1860 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1950 0 0 {name=R0 w=0.5e-6 l=5.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1920 0 1 {name=l1198 lab=N0}
C {lab_pin.sym} 1800 1980 0 1 {name=l1199 lab=NG}
T {unit 0.5/5.43: 1 LSB, 2.93 kohm, a step of 1.0 to 1.5 % in the current} 1860 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1150 0 0 {name=MT4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1120 0 1 {name=l53 lab=N4}
C {lab_pin.sym} 2230 1150 0 0 {name=l54 lab=TRIM4}
C {lab_pin.sym} 2270 1180 0 1 {name=l55 lab=N3}
C {lab_pin.sym} 2270 1150 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1350 0 0 {name=MT3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1320 0 1 {name=l59 lab=N3}
C {lab_pin.sym} 2230 1350 0 0 {name=l60 lab=TRIM3}
C {lab_pin.sym} 2270 1380 0 1 {name=l61 lab=N2}
C {lab_pin.sym} 2270 1350 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1550 0 0 {name=MT2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1520 0 1 {name=l65 lab=N2}
C {lab_pin.sym} 2230 1550 0 0 {name=l66 lab=TRIM2}
C {lab_pin.sym} 2270 1580 0 1 {name=l67 lab=N1}
C {lab_pin.sym} 2270 1550 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1750 0 0 {name=MT1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1720 0 1 {name=l71 lab=N1}
C {lab_pin.sym} 2230 1750 0 0 {name=l72 lab=TRIM1}
C {lab_pin.sym} 2270 1780 0 1 {name=l73 lab=N0}
C {lab_pin.sym} 2270 1750 0 1 {name=l74 lab=VSS}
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
