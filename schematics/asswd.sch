v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 80 0 {lab=A}
N 80 -60 80 0 {lab=A}
N 80 0 80 60 {lab=A}
N 120 -30 120 0 {lab=AN}
N 120 0 120 30 {lab=AN}
N 120 0 200 0 {lab=AN}
N 200 0 260 0 {lab=AN}
N 260 -170 260 0 {lab=AN}
N 260 0 260 60 {lab=AN}
N 260 -170 320 -170 {lab=AN}
N 260 60 320 60 {lab=AN}
N 360 -140 360 -130 {lab=SM}
N 360 -130 360 -120 {lab=SM}
N 300 -90 320 -90 {lab=B}
N 500 60 560 60 {lab=B}
N 360 -60 360 0 {lab=S}
N 360 0 360 30 {lab=S}
N 360 0 600 0 {lab=S}
N 600 0 600 30 {lab=S}
N 600 0 680 0 {lab=S}
N -40 -240 120 -240 {lab=VDD}
N 120 -240 130 -240 {lab=VDD}
N 130 -240 360 -240 {lab=VDD}
N 360 -240 370 -240 {lab=VDD}
N 120 -90 120 -240 {lab=VDD}
N 120 -60 130 -60 {lab=VDD}
N 130 -60 130 -240 {lab=VDD}
N 360 -200 360 -240 {lab=VDD}
N 360 -170 370 -170 {lab=VDD}
N 360 -90 370 -90 {lab=VDD}
N 370 -90 370 -170 {lab=VDD}
N 370 -170 370 -240 {lab=VDD}
N -40 160 120 160 {lab=VSS}
N 120 160 130 160 {lab=VSS}
N 130 160 360 160 {lab=VSS}
N 360 160 370 160 {lab=VSS}
N 370 160 600 160 {lab=VSS}
N 600 160 610 160 {lab=VSS}
N 120 90 120 160 {lab=VSS}
N 120 60 130 60 {lab=VSS}
N 130 60 130 160 {lab=VSS}
N 360 90 360 160 {lab=VSS}
N 360 60 370 60 {lab=VSS}
N 370 60 370 160 {lab=VSS}
N 600 90 600 160 {lab=VSS}
N 600 60 610 60 {lab=VSS}
N 610 60 610 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M_inverter_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M_inverter_n
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -170 0 0 {name=M_nor_p1
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -90 0 0 {name=M_nor_p2
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=M_nor_n1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 60 0 0 {name=M_nor_n2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 200 0 0 0 {name=p6 sig_type=std_logic lab=AN}
C {lab_wire.sym} 360 -130 0 0 {name=p7 sig_type=std_logic lab=SM}
C {lab_pin.sym} 300 -90 0 0 {name=p8 sig_type=std_logic lab=B}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {ipin.sym} 500 60 0 0 {name=p2 lab=B}
C {opin.sym} 680 0 0 0 {name=p3 lab=S}
C {iopin.sym} -40 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -40 160 0 1 {name=p5 lab=VSS}
