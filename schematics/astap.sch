v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptap to VSS and ntap to VDD; LVS takes both taps as wires} -40 -80 0 0 0.3 0.3 {}
C {iopin.sym} -40 -20 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 20 0 1 {name=p2 lab=VSS}
