v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 -160 200 -160 {lab=VDD}
N -40 160 200 160 {lab=VSS}
N 120 -90 120 -160 {lab=VDD}
N 120 -60 140 -60 {lab=VDD}
N 140 -60 140 -160 {lab=VDD}
N 120 90 120 160 {lab=VSS}
N 120 60 140 60 {lab=VSS}
N 140 60 140 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M_p
l=0.22u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M_n
l=0.22u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -60 0 0 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 60 0 0 {name=p4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=p5 sig_type=std_logic lab=DP}
C {lab_pin.sym} 120 30 0 1 {name=p6 sig_type=std_logic lab=DN}
C {iopin.sym} -40 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 160 0 1 {name=p2 lab=VSS}
