v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 710 60 710 {}
L 4 -60 -50 -60 710 {}
L 4 60 -50 60 710 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 -80 160 -60 160 {}
L 4 -80 180 -60 180 {}
L 4 -80 200 -60 200 {}
L 4 -80 220 -60 220 {}
L 4 -80 240 -60 240 {}
L 4 -80 260 -60 260 {}
L 4 -80 280 -60 280 {}
L 4 -80 300 -60 300 {}
L 4 -80 320 -60 320 {}
L 4 -80 340 -60 340 {}
L 4 -80 360 -60 360 {}
L 4 -80 380 -60 380 {}
L 4 -80 400 -60 400 {}
L 4 -80 420 -60 420 {}
L 4 -80 440 -60 440 {}
L 4 -80 460 -60 460 {}
L 4 -80 480 -60 480 {}
L 4 -80 500 -60 500 {}
L 4 -80 520 -60 520 {}
L 4 -80 540 -60 540 {}
L 4 -80 560 -60 560 {}
L 4 -80 580 -60 580 {}
L 4 -80 600 -60 600 {}
L 4 -80 620 -60 620 {}
L 4 -80 640 -60 640 {}
L 4 -80 660 -60 660 {}
L 4 -80 680 -60 680 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUT2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VBN_SS dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=WEN_RST dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=WEN_SIG dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=GRAY9 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=GRAY8 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=GRAY7 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=GRAY6 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=GRAY5 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=GRAY4 dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=GRAY3 dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=GRAY2 dir=in}
B 5 -82.5 237.5 -77.5 242.5 {name=GRAY1 dir=in}
B 5 -82.5 257.5 -77.5 262.5 {name=GRAY0 dir=in}
B 5 -82.5 277.5 -77.5 282.5 {name=RSEL dir=in}
B 5 -82.5 297.5 -77.5 302.5 {name=RBL19 dir=inout}
B 5 -82.5 317.5 -77.5 322.5 {name=RBL18 dir=inout}
B 5 -82.5 337.5 -77.5 342.5 {name=RBL17 dir=inout}
B 5 -82.5 357.5 -77.5 362.5 {name=RBL16 dir=inout}
B 5 -82.5 377.5 -77.5 382.5 {name=RBL15 dir=inout}
B 5 -82.5 397.5 -77.5 402.5 {name=RBL14 dir=inout}
B 5 -82.5 417.5 -77.5 422.5 {name=RBL13 dir=inout}
B 5 -82.5 437.5 -77.5 442.5 {name=RBL12 dir=inout}
B 5 -82.5 457.5 -77.5 462.5 {name=RBL11 dir=inout}
B 5 -82.5 477.5 -77.5 482.5 {name=RBL10 dir=inout}
B 5 -82.5 497.5 -77.5 502.5 {name=RBL9 dir=inout}
B 5 -82.5 517.5 -77.5 522.5 {name=RBL8 dir=inout}
B 5 -82.5 537.5 -77.5 542.5 {name=RBL7 dir=inout}
B 5 -82.5 557.5 -77.5 562.5 {name=RBL6 dir=inout}
B 5 -82.5 577.5 -77.5 582.5 {name=RBL5 dir=inout}
B 5 -82.5 597.5 -77.5 602.5 {name=RBL4 dir=inout}
B 5 -82.5 617.5 -77.5 622.5 {name=RBL3 dir=inout}
B 5 -82.5 637.5 -77.5 642.5 {name=RBL2 dir=inout}
B 5 -82.5 657.5 -77.5 662.5 {name=RBL1 dir=inout}
B 5 -82.5 677.5 -77.5 682.5 {name=RBL0 dir=inout}
T {VDD} -55 -46 0 0 0.15 0.15 {}
T {VSS} -55 -26 0 0 0.15 0.15 {}
T {OUT2} -55 -6 0 0 0.15 0.15 {}
T {VBN_SS} -55 14 0 0 0.15 0.15 {}
T {WEN_RST} -55 34 0 0 0.15 0.15 {}
T {WEN_SIG} -55 54 0 0 0.15 0.15 {}
T {GRAY9} -55 74 0 0 0.15 0.15 {}
T {GRAY8} -55 94 0 0 0.15 0.15 {}
T {GRAY7} -55 114 0 0 0.15 0.15 {}
T {GRAY6} -55 134 0 0 0.15 0.15 {}
T {GRAY5} -55 154 0 0 0.15 0.15 {}
T {GRAY4} -55 174 0 0 0.15 0.15 {}
T {GRAY3} -55 194 0 0 0.15 0.15 {}
T {GRAY2} -55 214 0 0 0.15 0.15 {}
T {GRAY1} -55 234 0 0 0.15 0.15 {}
T {GRAY0} -55 254 0 0 0.15 0.15 {}
T {RSEL} -55 274 0 0 0.15 0.15 {}
T {RBL19} -55 294 0 0 0.15 0.15 {}
T {RBL18} -55 314 0 0 0.15 0.15 {}
T {RBL17} -55 334 0 0 0.15 0.15 {}
T {RBL16} -55 354 0 0 0.15 0.15 {}
T {RBL15} -55 374 0 0 0.15 0.15 {}
T {RBL14} -55 394 0 0 0.15 0.15 {}
T {RBL13} -55 414 0 0 0.15 0.15 {}
T {RBL12} -55 434 0 0 0.15 0.15 {}
T {RBL11} -55 454 0 0 0.15 0.15 {}
T {RBL10} -55 474 0 0 0.15 0.15 {}
T {RBL9} -55 494 0 0 0.15 0.15 {}
T {RBL8} -55 514 0 0 0.15 0.15 {}
T {RBL7} -55 534 0 0 0.15 0.15 {}
T {RBL6} -55 554 0 0 0.15 0.15 {}
T {RBL5} -55 574 0 0 0.15 0.15 {}
T {RBL4} -55 594 0 0 0.15 0.15 {}
T {RBL3} -55 614 0 0 0.15 0.15 {}
T {RBL2} -55 634 0 0 0.15 0.15 {}
T {RBL1} -55 654 0 0 0.15 0.15 {}
T {RBL0} -55 674 0 0 0.15 0.15 {}
T {@symname} -30 695 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
