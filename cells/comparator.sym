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
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 80 -60 80 {}
L 4 60 -20 80 -20 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=FD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=RAMP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=AZ dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=VBN_TAIL dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT1 dir=out}
T {VDD} -55 -86 0 0 0.15 0.15 {}
T {VSS} -55 -66 0 0 0.15 0.15 {}
T {FD} -55 -26 0 0 0.15 0.15 {}
T {RAMP} -55 -6 0 0 0.15 0.15 {}
T {AZ} -55 14 0 0 0.15 0.15 {}
T {VBN_TAIL} -55 74 0 0 0.15 0.15 {}
T {OUT1} 25 -26 0 0 0.15 0.15 {}
T {@symname} -30 60 0 0 0.2 0.2 {}
T {@name} -30 -110 0 0 0.2 0.2 {}
