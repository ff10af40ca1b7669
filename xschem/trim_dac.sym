v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VDD dir=inout}
L 7 -150 -60 -130 -60 {}
T {VDD} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VSS dir=inout}
L 7 -150 -40 -130 -40 {}
T {VSS} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=IBIAS dir=in}
L 7 -150 -20 -130 -20 {}
T {IBIAS} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=T3 dir=in}
L 7 -150 0 -130 0 {}
T {T3} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=T2 dir=in}
L 7 -150 20 -130 20 {}
T {T2} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=T1 dir=in}
L 7 -150 40 -130 40 {}
T {T1} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=T0 dir=in}
L 7 -150 60 -130 60 {}
T {T0} -125 54 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=IOUTA dir=inout}
L 7 150 -10 130 -10 {}
T {IOUTA} 125 -16 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=IOUTB dir=inout}
L 7 150 10 130 10 {}
T {IOUTB} 125 4 0 1 0.2 0.2 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -105 0 0 0.25 0.25 {}
