Latch bank write and read pattern
.param vsup={vdd}
.include spice/column_wire.spice

* supply
Vdd VDD 0 {vsup}

* bank under test
Xbank VDD 0 OUT2 WEN_RST WEN_SIG GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0 RSEL RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 latch_bank

* count bus, 2 ns edges through 1 kohm
Vgray0 source_gray0 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 13500n 0 13502n {vsup} 14000n {vsup} 14002n 0 16500n 0 16502n {vsup} 17350n {vsup}
+ 17352n 0 18800n 0 18802n {vsup} 19150n {vsup} 19152n 0 21000n 0 21002n {vsup} 21500n {vsup}
+ 21502n 0 24000n 0 24002n {vsup} 27000n {vsup} 27002n 0 27700n 0 27702n {vsup} 27900n {vsup}
+ 27902n 0 28400n 0 28402n {vsup} 30900n {vsup} 30902n 0 33900n 0 33902n {vsup} 36400n {vsup}
+ 36402n 0 38100n 0 38102n {vsup} 38600n {vsup} 38602n 0 39300n 0 39302n {vsup})
Vgray1 source_gray1 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 14000n 0 14002n {vsup} 16500n {vsup} 16502n 0 17350n 0 17352n {vsup} 18800n {vsup}
+ 18802n 0 19150n 0 19152n {vsup} 21000n {vsup} 21002n 0 21500n 0 21502n {vsup} 24000n {vsup}
+ 24002n 0 26500n 0 26502n {vsup} 27000n {vsup} 27002n 0 27700n 0 27702n {vsup} 27900n {vsup}
+ 27902n 0 28400n 0 28402n {vsup} 30900n {vsup} 30902n 0 33900n 0 33902n {vsup} 36400n {vsup}
+ 36402n 0 38100n 0 38102n {vsup} 38600n {vsup} 38602n 0 39300n 0 39302n {vsup})
Vgray2 source_gray2 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 13500n 0 13502n {vsup} 14000n {vsup} 14002n 0 16500n 0 16502n {vsup} 17350n {vsup}
+ 17352n 0 18800n 0 18802n {vsup} 19150n {vsup} 19152n 0 21000n 0 21002n {vsup} 21500n {vsup}
+ 21502n 0 24000n 0 24002n {vsup} 26500n {vsup} 26502n 0 27000n 0 27002n {vsup} 27700n {vsup}
+ 27702n 0 27900n 0 27902n {vsup} 28400n {vsup} 28402n 0 30900n 0 30902n {vsup} 33900n {vsup}
+ 33902n 0 36400n 0 36402n {vsup} 38100n {vsup} 38102n 0 38600n 0 38602n {vsup} 39300n {vsup}
+ 39302n 0)
Vgray3 source_gray3 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 14000n 0 14002n {vsup} 16500n {vsup} 16502n 0 17350n 0 17352n {vsup} 18800n {vsup}
+ 18802n 0 19150n 0 19152n {vsup} 21000n {vsup} 21002n 0 21500n 0 21502n {vsup} 24000n {vsup}
+ 24002n 0 27000n 0 27002n {vsup} 27700n {vsup} 27702n 0 27900n 0 27902n {vsup} 28400n {vsup}
+ 28402n 0 30900n 0 30902n {vsup} 33900n {vsup} 33902n 0 36400n 0 36402n {vsup} 38100n {vsup}
+ 38102n 0 38600n 0 38602n {vsup} 39300n {vsup} 39302n 0)
Vgray4 source_gray4 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 13500n 0 13502n {vsup} 14000n {vsup} 14002n 0 16500n 0 16502n {vsup} 17350n {vsup}
+ 17352n 0 18800n 0 18802n {vsup} 19150n {vsup} 19152n 0 21000n 0 21002n {vsup} 21500n {vsup}
+ 21502n 0 24000n 0 24002n {vsup} 26500n {vsup} 26502n 0 27000n 0 27002n {vsup} 27700n {vsup}
+ 27702n 0 27900n 0 27902n {vsup} 28400n {vsup} 28402n 0 30900n 0 30902n {vsup} 33900n {vsup}
+ 33902n 0 36400n 0 36402n {vsup} 38100n {vsup} 38102n 0 38600n 0 38602n {vsup} 39300n {vsup}
+ 39302n 0)
Vgray5 source_gray5 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 14000n 0 14002n {vsup} 16500n {vsup} 16502n 0 17350n 0 17352n {vsup} 18800n {vsup}
+ 18802n 0 19150n 0 19152n {vsup} 21000n {vsup} 21002n 0 21500n 0 21502n {vsup} 24000n {vsup}
+ 24002n 0 27000n 0 27002n {vsup} 27700n {vsup} 27702n 0 27900n 0 27902n {vsup} 28400n {vsup}
+ 28402n 0 30900n 0 30902n {vsup} 33900n {vsup} 33902n 0 36400n 0 36402n {vsup} 38100n {vsup}
+ 38102n 0 38600n 0 38602n {vsup} 39300n {vsup} 39302n 0)
Vgray6 source_gray6 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 13500n 0 13502n {vsup} 14000n {vsup} 14002n 0 16500n 0 16502n {vsup} 17350n {vsup}
+ 17352n 0 18800n 0 18802n {vsup} 19150n {vsup} 19152n 0 21000n 0 21002n {vsup} 21500n {vsup}
+ 21502n 0 24000n 0 24002n {vsup} 27000n {vsup} 27002n 0 27700n 0 27702n {vsup} 27900n {vsup}
+ 27902n 0 28400n 0 28402n {vsup} 30900n {vsup} 30902n 0 33900n 0 33902n {vsup} 36400n {vsup}
+ 36402n 0 38100n 0 38102n {vsup} 38600n {vsup} 38602n 0 39300n 0 39302n {vsup})
Vgray7 source_gray7 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 14000n 0 14002n {vsup} 16500n {vsup} 16502n 0 17350n 0 17352n {vsup} 18800n {vsup}
+ 18802n 0 19150n 0 19152n {vsup} 21000n {vsup} 21002n 0 21500n 0 21502n {vsup} 24000n {vsup}
+ 24002n 0 26500n 0 26502n {vsup} 27000n {vsup} 27002n 0 27700n 0 27702n {vsup} 27900n {vsup}
+ 27902n 0 28400n 0 28402n {vsup} 30900n {vsup} 30902n 0 33900n 0 33902n {vsup} 36400n {vsup}
+ 36402n 0 38100n 0 38102n {vsup} 38600n {vsup} 38602n 0 39300n 0 39302n {vsup})
Vgray8 source_gray8 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 13500n 0 13502n {vsup} 14000n {vsup} 14002n 0 16500n 0 16502n {vsup} 17350n {vsup}
+ 17352n 0 18800n 0 18802n {vsup} 19150n {vsup} 19152n 0 21000n 0 21002n {vsup} 21500n {vsup}
+ 21502n 0 24000n 0 24002n {vsup} 26500n {vsup} 26502n 0 27000n 0 27002n {vsup} 27700n {vsup}
+ 27702n 0 27900n 0 27902n {vsup} 28400n {vsup} 28402n 0 30900n 0 30902n {vsup} 33900n {vsup}
+ 33902n 0 36400n 0 36402n {vsup} 38100n {vsup} 38102n 0 38600n 0 38602n {vsup} 39300n {vsup}
+ 39302n 0)
Vgray9 source_gray9 0 pwl( 0 0 1000n 0 1002n {vsup} 3500n {vsup} 3502n 0 4350n 0 4352n {vsup}
+ 5800n {vsup} 5802n 0 6150n 0 6152n {vsup} 8000n {vsup} 8002n 0 8500n 0 8502n {vsup} 11000n {vsup}
+ 11002n 0 14000n 0 14002n {vsup} 16500n {vsup} 16502n 0 17350n 0 17352n {vsup} 18800n {vsup}
+ 18802n 0 19150n 0 19152n {vsup} 21000n {vsup} 21002n 0 21500n 0 21502n {vsup} 24000n {vsup}
+ 24002n 0 27000n 0 27002n {vsup} 27700n {vsup} 27702n 0 27900n 0 27902n {vsup} 28400n {vsup}
+ 28402n 0 30900n 0 30902n {vsup} 33900n {vsup} 33902n 0 36400n 0 36402n {vsup} 38100n {vsup}
+ 38102n 0 38600n 0 38602n {vsup} 39300n {vsup} 39302n 0)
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

* second stage output, 2 us rise through 100 kohm onto the band-limit capacitor
Vout2 source_out2 0 pwl( 0 0 1300n 0 3300n {vsup} 6800n {vsup} 7800n 0 8800n 0 10800n {vsup}
+ 12300n {vsup} 13300n 0 14300n 0 16300n {vsup} 19800n {vsup} 20800n 0 21800n 0 23800n {vsup}
+ 25300n {vsup} 26300n 0 28700n 0 30700n {vsup} 32200n {vsup} 33200n 0 34200n 0 36200n {vsup}
+ 36900n {vsup} 37900n 0)
Rout2 source_out2 OUT2 100k
XCout2 OUT2 0 cap_cmim w=8e-6 l=8e-6 m=1

* write enables, row select and pre-charge
Vwenrst source_wen_rst 0 pwl( 0 0 700n 0 702n {vsup} 3800n {vsup} 3802n 0 6000n 0 6002n {vsup}
+ 6600n {vsup} 6602n 0 13700n 0 13702n {vsup} 16800n {vsup} 16802n 0 19000n 0 19002n {vsup}
+ 19600n {vsup} 19602n 0 26700n 0 26702n {vsup} 27500n {vsup} 27502n 0 33600n 0 33602n {vsup}
+ 36700n {vsup} 36702n 0)
Vwensig source_wen_sig 0 pwl( 0 0 4200n 0 4202n {vsup} 4800n {vsup} 4802n 0 8200n 0 8202n {vsup}
+ 11300n {vsup} 11302n 0 17200n 0 17202n {vsup} 17800n {vsup} 17802n 0 21200n 0 21202n {vsup}
+ 24300n {vsup} 24302n 0 28100n 0 28102n {vsup} 31200n {vsup} 31202n 0 38300n 0 38302n {vsup}
+ 39100n {vsup} 39102n 0)
Vrsel source_rsel 0 pwl( 0 0 5250n 0 5252n {vsup} 5700n {vsup} 5702n 0 11750n 0 11752n {vsup}
+ 12200n {vsup} 12202n 0 18250n 0 18252n {vsup} 18700n {vsup} 18702n 0 24750n 0 24752n {vsup}
+ 25200n {vsup} 25202n 0 31650n 0 31652n {vsup} 32100n {vsup} 32102n 0 39750n 0 39752n {vsup}
+ 40200n {vsup} 40202n 0)
Vprecharge source_precharge 0 pwl( 0 {vsup} 5000n {vsup} 5002n 0 5300n 0 5302n {vsup} 11500n {vsup}
+ 11502n 0 11800n 0 11802n {vsup} 18000n {vsup} 18002n 0 18300n 0 18302n {vsup} 24500n {vsup}
+ 24502n 0 24800n 0 24802n {vsup} 31400n {vsup} 31402n 0 31700n 0 31702n {vsup} 39500n {vsup}
+ 39502n 0 39800n 0 39802n {vsup})
Rwenrst source_wen_rst WEN_RST 1k
Rwensig source_wen_sig WEN_SIG 1k
Rrsel source_rsel RSEL 1k
Rprecharge source_precharge PRECHARGE_B 1k

* columns with pre-charge and 399 unselected ports each holding a 1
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

* The latch nodes hold about 1 fC, so tighten the charge tolerance to keep
* truncation-error control on them. With the default 10 fC a time step can
* jump a held latch into its other state.
.option chgtol=1e-16

.control
set num_threads=1
save v(VDD) v(RBLC0) v(RBLC1) v(RBLC2) v(RBLC3) v(RBLC4) v(RBLC5) v(RBLC6) v(RBLC7) v(RBLC8) v(RBLC9) v(RBLC10) v(RBLC11) v(RBLC12) v(RBLC13) v(RBLC14) v(RBLC15) v(RBLC16) v(RBLC17) v(RBLC18) v(RBLC19)
tran 5n 40500n

* expected words at each sense instant
compose sense_time values 5600n 12100n 18600n 25100n 32000n 40100n
compose reset_word values 1023 0 682 341 828 195
compose signal_word values 0 1023 341 682 195 828

* sense every column against VDD/2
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
    let sensed = -1
    meas tran sensed find v(RBLC$column) at=$&instant > /dev/null
    if supply gt 0
      if sensed ge 0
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

* report
let one_mv = 1000 * one_high
let zero_mv = 1000 * zero_low
echo bit_errors = $&errors
echo bits_read = $&bits
if errors eq 0
  echo read_one_mv = $&one_mv
  echo read_zero_mv = $&zero_mv
end
.endc
.end
