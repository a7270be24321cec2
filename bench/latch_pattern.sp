Latch bank write and read pattern
.param vsup={vdd}
.include spice/column_wire.spice

* Supply
Vdd VDD 0 {vsup}

* Bank under test
Xbank VDD 0 OUT2 VBN_SS WEN_RST WEN_SIG GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0 RSEL
+ RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 latch_bank

* Sink bias from the column's diode at the near end
Ibias VDD VBN_FEED 250n
XRfeed VBN_FEED VBN_NEAR 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
XMdiode VBN_NEAR VBN_NEAR 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=20
Xsink_wire VBN_NEAR VBN_SS column_wire

* Second stage stand-in driving OUT2
* A PMOS common source against a 12.5 nA sink on the band-limit capacitor, so OUT2
* rises and falls as slowly as the real stage. OUT1 falls 0.7 V in 2 us for each trip.
Vout1 source_out1 0 pwl(0n {vsup} 600n {vsup} 2600n {vsup-0.7} 6300n {vsup-0.7} 6305n {vsup}
+ 10100n {vsup} 12100n {vsup-0.7} 13000n {vsup-0.7} 13005n {vsup} 16800n {vsup}
+ 18800n {vsup-0.7} 22500n {vsup-0.7} 22505n {vsup} 26300n {vsup} 28300n {vsup-0.7}
+ 29200n {vsup-0.7} 29205n {vsup} 34400n {vsup} 36400n {vsup-0.7} 37300n {vsup-0.7}
+ 37305n {vsup} 41100n {vsup} 43100n {vsup-0.7} 44000n {vsup-0.7} 44005n {vsup})
Rout1 source_out1 OUT1 1k
XMstage OUT2 OUT1 VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMsink OUT2 VBN_SS 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
XCband OUT2 0 cap_cmim w=4.75e-6 l=4.75e-6 m=1
XCdecouple VBN_SS 0 cap_cmim w=5e-6 l=5e-6 m=1

* Count bus, 2 ns edges through 1 kohm
Vgray0 source_gray0 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16400n 0 16402n {vsup} 16620n {vsup} 16622n 0 19400n 0 19402n {vsup}
+ 20231.5n {vsup} 20233.5n 0 21600n 0 21602n {vsup} 22031.5n {vsup} 22033.5n 0 25900n 0
+ 25902n {vsup} 26120n {vsup} 26122n 0 28900n 0 28902n {vsup} 33300n {vsup} 33302n 0 33800n 0
+ 33802n {vsup} 34020n {vsup} 34022n 0 34300n 0 34302n {vsup} 37000n {vsup} 37002n 0 40920n 0
+ 40922n {vsup} 43700n {vsup} 43702n 0 47620n 0 47622n {vsup} 48000n {vsup} 48002n 0 48500n 0
+ 48502n {vsup})
Vgray1 source_gray1 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16620n 0 16622n {vsup} 19400n {vsup} 19402n 0 20231.5n 0
+ 20233.5n {vsup} 21600n {vsup} 21602n 0 22031.5n 0 22033.5n {vsup} 25900n {vsup} 25902n 0
+ 26120n 0 26122n {vsup} 28900n {vsup} 28902n 0 32820n 0 32822n {vsup} 33300n {vsup} 33302n 0
+ 33800n 0 33802n {vsup} 34020n {vsup} 34022n 0 34300n 0 34302n {vsup} 37000n {vsup} 37002n 0
+ 40920n 0 40922n {vsup} 43700n {vsup} 43702n 0 47620n 0 47622n {vsup} 48000n {vsup} 48002n 0
+ 48500n 0 48502n {vsup})
Vgray2 source_gray2 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16400n 0 16402n {vsup} 16620n {vsup} 16622n 0 19400n 0 19402n {vsup}
+ 20231.5n {vsup} 20233.5n 0 21600n 0 21602n {vsup} 22031.5n {vsup} 22033.5n 0 25900n 0
+ 25902n {vsup} 26120n {vsup} 26122n 0 28900n 0 28902n {vsup} 32820n {vsup} 32822n 0 33300n 0
+ 33302n {vsup} 33800n {vsup} 33802n 0 34020n 0 34022n {vsup} 34300n {vsup} 34302n 0 37000n 0
+ 37002n {vsup} 40920n {vsup} 40922n 0 43700n 0 43702n {vsup} 47620n {vsup} 47622n 0 48000n 0
+ 48002n {vsup} 48500n {vsup} 48502n 0)
Vgray3 source_gray3 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16620n 0 16622n {vsup} 19400n {vsup} 19402n 0 20231.5n 0
+ 20233.5n {vsup} 21600n {vsup} 21602n 0 22031.5n 0 22033.5n {vsup} 25900n {vsup} 25902n 0
+ 26120n 0 26122n {vsup} 28900n {vsup} 28902n 0 33300n 0 33302n {vsup} 33800n {vsup} 33802n 0
+ 34020n 0 34022n {vsup} 34300n {vsup} 34302n 0 37000n 0 37002n {vsup} 40920n {vsup} 40922n 0
+ 43700n 0 43702n {vsup} 47620n {vsup} 47622n 0 48000n 0 48002n {vsup} 48500n {vsup} 48502n 0)
Vgray4 source_gray4 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16400n 0 16402n {vsup} 16620n {vsup} 16622n 0 19400n 0 19402n {vsup}
+ 20231.5n {vsup} 20233.5n 0 21600n 0 21602n {vsup} 22031.5n {vsup} 22033.5n 0 25900n 0
+ 25902n {vsup} 26120n {vsup} 26122n 0 28900n 0 28902n {vsup} 32820n {vsup} 32822n 0 33300n 0
+ 33302n {vsup} 33800n {vsup} 33802n 0 34020n 0 34022n {vsup} 34300n {vsup} 34302n 0 37000n 0
+ 37002n {vsup} 40920n {vsup} 40922n 0 43700n 0 43702n {vsup} 47620n {vsup} 47622n 0 48000n 0
+ 48002n {vsup} 48500n {vsup} 48502n 0)
Vgray5 source_gray5 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16620n 0 16622n {vsup} 19400n {vsup} 19402n 0 20231.5n 0
+ 20233.5n {vsup} 21600n {vsup} 21602n 0 22031.5n 0 22033.5n {vsup} 25900n {vsup} 25902n 0
+ 26120n 0 26122n {vsup} 28900n {vsup} 28902n 0 33300n 0 33302n {vsup} 33800n {vsup} 33802n 0
+ 34020n 0 34022n {vsup} 34300n {vsup} 34302n 0 37000n 0 37002n {vsup} 40920n {vsup} 40922n 0
+ 43700n 0 43702n {vsup} 47620n {vsup} 47622n 0 48000n 0 48002n {vsup} 48500n {vsup} 48502n 0)
Vgray6 source_gray6 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16400n 0 16402n {vsup} 16620n {vsup} 16622n 0 19400n 0 19402n {vsup}
+ 20231.5n {vsup} 20233.5n 0 21600n 0 21602n {vsup} 22031.5n {vsup} 22033.5n 0 25900n 0
+ 25902n {vsup} 26120n {vsup} 26122n 0 28900n 0 28902n {vsup} 33300n {vsup} 33302n 0 33800n 0
+ 33802n {vsup} 34020n {vsup} 34022n 0 34300n 0 34302n {vsup} 37000n {vsup} 37002n 0 40920n 0
+ 40922n {vsup} 43700n {vsup} 43702n 0 47620n 0 47622n {vsup} 48000n {vsup} 48002n 0 48500n 0
+ 48502n {vsup})
Vgray7 source_gray7 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16620n 0 16622n {vsup} 19400n {vsup} 19402n 0 20231.5n 0
+ 20233.5n {vsup} 21600n {vsup} 21602n 0 22031.5n 0 22033.5n {vsup} 25900n {vsup} 25902n 0
+ 26120n 0 26122n {vsup} 28900n {vsup} 28902n 0 32820n 0 32822n {vsup} 33300n {vsup} 33302n 0
+ 33800n 0 33802n {vsup} 34020n {vsup} 34022n 0 34300n 0 34302n {vsup} 37000n {vsup} 37002n 0
+ 40920n 0 40922n {vsup} 43700n {vsup} 43702n 0 47620n 0 47622n {vsup} 48000n {vsup} 48002n 0
+ 48500n 0 48502n {vsup})
Vgray8 source_gray8 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16400n 0 16402n {vsup} 16620n {vsup} 16622n 0 19400n 0 19402n {vsup}
+ 20231.5n {vsup} 20233.5n 0 21600n 0 21602n {vsup} 22031.5n {vsup} 22033.5n 0 25900n 0
+ 25902n {vsup} 26120n {vsup} 26122n 0 28900n 0 28902n {vsup} 32820n {vsup} 32822n 0 33300n 0
+ 33302n {vsup} 33800n {vsup} 33802n 0 34020n 0 34022n {vsup} 34300n {vsup} 34302n 0 37000n 0
+ 37002n {vsup} 40920n {vsup} 40922n 0 43700n 0 43702n {vsup} 47620n {vsup} 47622n 0 48000n 0
+ 48002n {vsup} 48500n {vsup} 48502n 0)
Vgray9 source_gray9 0 pwl(0n 0 420n 0 422n {vsup} 3200n {vsup} 3202n 0 4031.5n 0 4033.5n {vsup}
+ 5400n {vsup} 5402n 0 5831.5n 0 5833.5n {vsup} 9800n {vsup} 9802n 0 9920n 0 9922n {vsup}
+ 12700n {vsup} 12702n 0 16620n 0 16622n {vsup} 19400n {vsup} 19402n 0 20231.5n 0
+ 20233.5n {vsup} 21600n {vsup} 21602n 0 22031.5n 0 22033.5n {vsup} 25900n {vsup} 25902n 0
+ 26120n 0 26122n {vsup} 28900n {vsup} 28902n 0 33300n 0 33302n {vsup} 33800n {vsup} 33802n 0
+ 34020n 0 34022n {vsup} 34300n {vsup} 34302n 0 37000n 0 37002n {vsup} 40920n {vsup} 40922n 0
+ 43700n 0 43702n {vsup} 47620n {vsup} 47622n 0 48000n 0 48002n {vsup} 48500n {vsup} 48502n 0)
Rgray0 source_gray0 GRAY0 1k
Rgray1 source_gray1 GRAY1 1k
Rgray2 source_gray2 GRAY2 1k
Rgray3 source_gray3 GRAY3 1k
Rgray4 source_gray4 GRAY4 1k
Rgray5 source_gray5 GRAY5 1k
Rgray6 source_gray6 GRAY6 1k
Rgray7 source_gray7 GRAY7 1k
Rgray8 source_gray8 GRAY8 1k
Rgray9 source_gray9 GRAY9 1k

* Write enables, row select and pre-charge
Vwenrst source_wen_rst 0 pwl(0n 0 400n 0 402n {vsup} 3400n {vsup} 3402n 0 5600n 0 5602n {vsup}
+ 6200n {vsup} 6202n 0 16600n 0 16602n {vsup} 19600n {vsup} 19602n 0 21800n 0 21802n {vsup}
+ 22400n {vsup} 22402n 0 32800n 0 32802n {vsup} 33600n {vsup} 33602n 0 40900n 0 40902n {vsup}
+ 43900n {vsup} 43902n 0)
Vwensig source_wen_sig 0 pwl(0n 0 3800n 0 3802n {vsup} 4400n {vsup} 4402n 0 9900n 0 9902n {vsup}
+ 12900n {vsup} 12902n 0 20000n 0 20002n {vsup} 20600n {vsup} 20602n 0 26100n 0 26102n {vsup}
+ 29100n {vsup} 29102n 0 34000n 0 34002n {vsup} 37200n {vsup} 37202n 0 47600n 0 47602n {vsup}
+ 48300n {vsup} 48302n 0)
Vrsel source_rsel 0 pwl(0n 0 4850n 0 4852n {vsup} 5300n {vsup} 5302n 0 13350n 0 13352n {vsup}
+ 13800n {vsup} 13802n 0 21050n 0 21052n {vsup} 21500n {vsup} 21502n 0 29550n 0 29552n {vsup}
+ 30000n {vsup} 30002n 0 37650n 0 37652n {vsup} 38100n {vsup} 38102n 0 48850n 0 48852n {vsup}
+ 49300n {vsup} 49302n 0)
Vprecharge source_precharge 0 pwl(0n {vsup} 4600n {vsup} 4602n 0 4900n 0 4902n {vsup}
+ 13100n {vsup} 13102n 0 13400n 0 13402n {vsup} 20800n {vsup} 20802n 0 21100n 0 21102n {vsup}
+ 29300n {vsup} 29302n 0 29600n 0 29602n {vsup} 37400n {vsup} 37402n 0 37700n 0 37702n {vsup}
+ 48600n {vsup} 48602n 0 48900n 0 48902n {vsup})
Rwenrst source_wen_rst WEN_RST 1k
Rwensig source_wen_sig WEN_SIG 1k
Rrsel source_rsel RSEL 1k
Rprecharge source_precharge PRECHARGE_B 1k

* Columns with pre-charge and 399 unselected ports each holding a 1
Xwire0 RBLC0 RBL0 column_wire
XMpre0 RBLC0 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel0 RBL0 0 rest0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit0 rest0 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire1 RBLC1 RBL1 column_wire
XMpre1 RBLC1 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel1 RBL1 0 rest1 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit1 rest1 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire2 RBLC2 RBL2 column_wire
XMpre2 RBLC2 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel2 RBL2 0 rest2 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit2 rest2 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire3 RBLC3 RBL3 column_wire
XMpre3 RBLC3 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel3 RBL3 0 rest3 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit3 rest3 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire4 RBLC4 RBL4 column_wire
XMpre4 RBLC4 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel4 RBL4 0 rest4 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit4 rest4 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire5 RBLC5 RBL5 column_wire
XMpre5 RBLC5 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel5 RBL5 0 rest5 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit5 rest5 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire6 RBLC6 RBL6 column_wire
XMpre6 RBLC6 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel6 RBL6 0 rest6 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit6 rest6 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire7 RBLC7 RBL7 column_wire
XMpre7 RBLC7 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel7 RBL7 0 rest7 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit7 rest7 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire8 RBLC8 RBL8 column_wire
XMpre8 RBLC8 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel8 RBL8 0 rest8 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit8 rest8 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire9 RBLC9 RBL9 column_wire
XMpre9 RBLC9 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel9 RBL9 0 rest9 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit9 rest9 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire10 RBLC10 RBL10 column_wire
XMpre10 RBLC10 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel10 RBL10 0 rest10 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit10 rest10 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire11 RBLC11 RBL11 column_wire
XMpre11 RBLC11 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel11 RBL11 0 rest11 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit11 rest11 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire12 RBLC12 RBL12 column_wire
XMpre12 RBLC12 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel12 RBL12 0 rest12 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit12 rest12 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire13 RBLC13 RBL13 column_wire
XMpre13 RBLC13 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel13 RBL13 0 rest13 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit13 rest13 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire14 RBLC14 RBL14 column_wire
XMpre14 RBLC14 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel14 RBL14 0 rest14 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit14 rest14 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire15 RBLC15 RBL15 column_wire
XMpre15 RBLC15 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel15 RBL15 0 rest15 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit15 rest15 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire16 RBLC16 RBL16 column_wire
XMpre16 RBLC16 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel16 RBL16 0 rest16 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit16 rest16 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire17 RBLC17 RBL17 column_wire
XMpre17 RBLC17 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel17 RBL17 0 rest17 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit17 rest17 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire18 RBLC18 RBL18 column_wire
XMpre18 RBLC18 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel18 RBL18 0 rest18 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit18 rest18 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399
Xwire19 RBLC19 RBL19 column_wire
XMpre19 RBLC19 PRECHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsel19 RBL19 0 rest19 0 sg13_lv_nmos w=0.15u l=0.13u m=399
XMbit19 rest19 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u m=399

* Tighten the timestep control
* Keep chgtol at 0.1 fC and trtol at 1, because a latch node holds about 1 fC.
* With looser settings a held bit can jump to its other state within one
* accepted step, at a bus edge or where the trip buffer's regenerative edge
* closes EN, although no device conducts that way. At 0.3 fC the closed reset
* word jumped so at sf_cold once VBN_SS came through the 14.8 mm wire.
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
save v(VDD) v(OUT2) v(xbank.out2_low) v(xbank.en_rst) v(xbank.en_sig) v(RBLC0) v(RBLC1) v(RBLC2) v(RBLC3) v(RBLC4) v(RBLC5) v(RBLC6) v(RBLC7) v(RBLC8) v(RBLC9) v(RBLC10) v(RBLC11) v(RBLC12) v(RBLC13) v(RBLC14) v(RBLC15) v(RBLC16) v(RBLC17) v(RBLC18) v(RBLC19)
tran 5n 49500n

* Expected words at each sense instant
compose sense_time values 5200n 13700n 21400n 29900n 38000n 49200n
compose reset_word values 1023 0 682 341 828 195
compose signal_word values 0 1023 341 682 195 828

let half = v(VDD)[0] / 2

* Enables that fall within 200 ns of a rise with OUT2 low
* A failed measure keeps the -100 V it starts from. OUT2 and a discharged read
* line can settle a few microvolts below ground, so zero is no marker.
compose rise_time values 400n 3800n 5600n 9900n 16600n 20000n 21800n 26100n 32800n 34000n 40900n 47600n
compose rise_signal values 0 1 0 1 0 1 0 1 0 1 0 1
let dips = 0
let checked = 0
let k = 0
while k lt length(rise_time)
  let rise = rise_time[k]
  let check_from = rise + 10n
  let check_to = rise + 200n
  let level = -100
  meas tran level find v(OUT2) at=$&rise > /dev/null
  let enable_low = -1
  if rise_signal[k] eq 1
    meas tran enable_low min v(xbank.en_sig) from=$&check_from to=$&check_to > /dev/null
  else
    meas tran enable_low min v(xbank.en_rst) from=$&check_from to=$&check_to > /dev/null
  end
  if level gt -50
    if level lt 0.1
      let checked = checked + 1
      if enable_low lt half
        let dips = dips + 1
      end
    end
  end
  let k = k + 1
end

* Trip level and the kick on OUT2 after each rise with a trip to follow
compose trip_start values 400n 9900n 16600n 26100n 34000n 40900n
compose trip_end values 3400n 12900n 19600n 29100n 37200n 43900n
let trip_low = 100
let kick_high = -100
let trips = 0
let k = 0
while k lt length(trip_start)
  let window_start = trip_start[k]
  let window_end = trip_end[k]
  let kick_end = window_start + 300n
  let level = -1
  meas tran level find v(OUT2) when v(xbank.out2_low)=$&half fall=1 from=$&window_start to=$&window_end > /dev/null
  let kick = 100
  meas tran kick max v(OUT2) from=$&window_start to=$&kick_end > /dev/null
  if level gt 0
    let trips = trips + 1
    let trip_low = min(trip_low, level)
  end
  let kick_high = max(kick_high, kick)
  let k = k + 1
end

* Sense every column against VDD/2
let errors = 0
let bits = 0
let zero_low = 100
let one_high = -100
let k = 0
while k lt length(sense_time)
  let instant = sense_time[k]
  let supply = -1
  meas tran supply find v(VDD) at=$&instant > /dev/null
  let bit = 0
  while bit lt 20
    if bit lt 10
      let word = reset_word[k]
      let position = bit
    else
      let word = signal_word[k]
      let position = bit - 10
    end
    let expected = floor(word / 2^position) - 2 * floor(word / 2^(position + 1))
    set column = "$&bit"
    let sensed = -100
    meas tran sensed find v(RBLC$column) at=$&instant > /dev/null
    if supply gt 0
      if sensed gt -50
        let stored = sensed lt supply / 2
        if stored eq expected
          let bits = bits + 1
        else
          let errors = errors + 1
        end
        if expected eq 1
          let one_high = max(one_high, sensed)
        else
          let zero_low = min(zero_low, sensed)
        end
      else
        let errors = errors + 1
      end
    else
      let errors = errors + 1
    end
    let bit = bit + 1
  end
  let k = k + 1
end

* A missed trip, an enable dip or an unchecked rise counts as an error
let errors = errors + dips + (6 - trips) + (8 - checked)

* Report
let one_mv = 1000 * one_high
let zero_mv = 1000 * zero_low
let trip_mv = 1000 * trip_low
let kick_mv = 1000 * kick_high
let margin_mv = trip_mv - kick_mv
echo bit_errors = $&errors
echo bits_read = $&bits
echo enable_dips = $&dips
echo trip_level_mv = $&trip_mv
echo wen_kick_mv = $&kick_mv
echo kick_margin_mv = $&margin_mv
if errors eq 0
  echo read_one_mv = $&one_mv
  echo read_zero_mv = $&zero_mv
end
.endc
.end
