v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=EN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=PAD dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSSD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {D} -35 -26 0 0 0.2 0.2 {}
T {EN} -35 14 0 0 0.2 0.2 {}
T {PAD} 35 -6 0 1 0.2 0.2 {}
T {VDDD} -30 -56 0 0 0.2 0.2 {}
T {VSSD} -30 44 0 0 0.2 0.2 {}
T {VSS} 10 44 0 0 0.2 0.2 {}
T {@symname} -20 -90 0 1 0.2 0.2 {}
T {@name} 20 65 0 0 0.2 0.2 {}
