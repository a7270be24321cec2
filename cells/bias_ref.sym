v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDD dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=EN dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=TRIM4 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=TRIM3 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=TRIM2 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=TRIM1 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=TRIM0 dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=VBP dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=VBPC dir=out}
T {VDD} -55 -76 0 0 0.15 0.15 {}
T {VSS} -55 -56 0 0 0.15 0.15 {}
T {EN} -55 -36 0 0 0.15 0.15 {}
T {TRIM4} -55 -16 0 0 0.15 0.15 {}
T {TRIM3} -55 4 0 0 0.15 0.15 {}
T {TRIM2} -55 24 0 0 0.15 0.15 {}
T {TRIM1} -55 44 0 0 0.15 0.15 {}
T {TRIM0} -55 64 0 0 0.15 0.15 {}
T {VBP} 55 -76 0 1 0.15 0.15 {}
T {VBPC} 55 -56 0 1 0.15 0.15 {}
T {@symname} -30 70 0 0 0.2 0.2 {}
T {@name} -30 -110 0 0 0.2 0.2 {}
