v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 80 0 {lab=A}
N 80 -60 80 0 {lab=A}
N 80 0 80 60 {lab=A}
N 120 -30 120 0 {lab=Y}
N 120 0 120 30 {lab=Y}
N 120 0 240 0 {lab=Y}
N 240 -60 240 0 {lab=Y}
N 240 0 240 60 {lab=Y}
N 240 0 340 0 {lab=Y}
N 340 0 420 0 {lab=Y}
N 340 0 340 120 {lab=Y}
N 420 -60 420 0 {lab=Y}
N 420 0 420 60 {lab=Y}
N 460 -30 460 0 {lab=T}
N 460 0 460 30 {lab=T}
N 460 0 540 0 {lab=T}
N -40 -160 120 -160 {lab=VDD}
N 120 -160 130 -160 {lab=VDD}
N 130 -160 280 -160 {lab=VDD}
N 280 -160 460 -160 {lab=VDD}
N 460 -160 470 -160 {lab=VDD}
N 120 -90 120 -160 {lab=VDD}
N 120 -60 130 -60 {lab=VDD}
N 130 -60 130 -160 {lab=VDD}
N 280 -30 280 -60 {lab=VDD}
N 280 -60 280 -90 {lab=VDD}
N 280 -90 280 -160 {lab=VDD}
N 460 -90 460 -160 {lab=VDD}
N 460 -60 470 -60 {lab=VDD}
N 470 -60 470 -160 {lab=VDD}
N -40 160 120 160 {lab=VSS}
N 120 160 130 160 {lab=VSS}
N 130 160 280 160 {lab=VSS}
N 280 160 460 160 {lab=VSS}
N 460 160 470 160 {lab=VSS}
N 120 90 120 160 {lab=VSS}
N 120 60 130 60 {lab=VSS}
N 130 60 130 160 {lab=VSS}
N 280 30 280 60 {lab=VSS}
N 280 60 280 90 {lab=VSS}
N 280 90 280 160 {lab=VSS}
N 460 90 460 160 {lab=VSS}
N 460 60 470 60 {lab=VSS}
N 470 60 470 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M_delay_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M_delay_n
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=M_load_p
l=1.00u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=M_load_n
l=1.00u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 0 {name=M_isolation_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=M_isolation_n
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {opin.sym} 340 120 0 0 {name=p2 lab=Y}
C {opin.sym} 540 0 0 0 {name=p3 lab=T}
C {iopin.sym} -40 -160 0 1 {name=p4 lab=VDD}
C {iopin.sym} -40 160 0 1 {name=p5 lab=VSS}
