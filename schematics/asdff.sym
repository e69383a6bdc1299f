v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 50 -60 50 60 {}
L 4 50 60 -50 60 {}
L 4 -50 60 -50 -60 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 0 -50 0 {}
L 4 -70 30 -50 30 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -50 -10 -40 0 {}
L 4 -40 0 -50 10 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=D dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=CLK dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=RN dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=Q dir=out}
B 5 67.5 17.5 72.5 22.5 {name=QN dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -45 -36 0 0 0.2 0.2 {}
T {CLK} -35 -6 0 0 0.2 0.2 {}
T {RN} -45 24 0 0 0.2 0.2 {}
T {Q} 45 -26 0 1 0.2 0.2 {}
T {QN} 45 14 0 1 0.2 0.2 {}
T {VDD} -10 -56 0 0 0.2 0.2 {}
T {VSS} -10 44 0 0 0.2 0.2 {}
T {@symname} -20 -90 0 1 0.2 0.2 {}
T {@name} 20 65 0 0 0.2 0.2 {}
