v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -50 130 -50 {}
L 4 -130 50 130 50 {}
L 4 -130 -50 -130 50 {}
L 4 130 -50 130 50 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=INP dir=in}
L 7 -150 -30 -130 -30 {}
T {INP} -125 -36 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=INN dir=in}
L 7 -150 -10 -130 -10 {}
T {INN} -125 -16 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 7 -150 10 -130 10 {}
T {VDD} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 7 -150 30 -130 30 {}
T {VSS} -125 24 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=IBIAS dir=out}
L 7 150 -30 130 -30 {}
T {IBIAS} 125 -36 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ITRIMA dir=inout}
L 7 150 -10 130 -10 {}
T {ITRIMA} 125 -16 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ITRIMB dir=inout}
L 7 150 10 130 10 {}
T {ITRIMB} 125 4 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=OUT dir=out}
L 7 150 30 130 30 {}
T {OUT} 125 24 0 1 0.2 0.2 {}
T {@symname} -40 55 0 0 0.25 0.25 {}
T {@name} -40 -75 0 0 0.25 0.25 {}
