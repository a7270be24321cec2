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
L 4 -60 90 60 90 {}
L 4 -60 -50 -60 90 {}
L 4 60 -50 60 90 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -40 80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUT2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VBN_SS dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=WEN_RST dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=WEN_SIG dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT2_LOW dir=out}
T {VDD} -55 -46 0 0 0.15 0.15 {}
T {VSS} -55 -26 0 0 0.15 0.15 {}
T {OUT2} -55 -6 0 0 0.15 0.15 {}
T {VBN_SS} -55 14 0 0 0.15 0.15 {}
T {WEN_RST} -55 34 0 0 0.15 0.15 {}
T {WEN_SIG} -55 54 0 0 0.15 0.15 {}
T {OUT2_LOW} 15 -46 0 0 0.15 0.15 {}
T {@symname} -30 75 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
