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
L 4 -60 110 60 110 {}
L 4 -60 -50 -60 110 {}
L 4 60 -50 60 110 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ENB dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=RSEL dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=RBL dir=inout}
T {VDD} -55 -46 0 0 0.15 0.15 {}
T {VSS} -55 -26 0 0 0.15 0.15 {}
T {D} -55 -6 0 0 0.15 0.15 {}
T {EN} -55 14 0 0 0.15 0.15 {}
T {ENB} -55 34 0 0 0.15 0.15 {}
T {RSEL} -55 54 0 0 0.15 0.15 {}
T {RBL} -55 74 0 0 0.15 0.15 {}
T {@symname} -30 95 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
