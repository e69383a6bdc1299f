v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M_inverter_p
l=0.13u
w=@wp_half@
ng=1
m=@inverters@
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M_inverter_n
l=0.13u
w=@wn_half@
ng=1
m=@inverters@
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M_nand_pd
l=0.13u
w=@wp_half@
ng=1
m=@half@
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -200 0 0 {name=M_nand_pe
l=0.13u
w=@wp_half@
ng=1
m=@half@
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M_nand_ne
l=0.13u
w=@wn_half@
ng=1
m=@half@
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=M_nand_nd
l=0.13u
w=@wn_half@
ng=1
m=@half@
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M_nor_pe
l=0.13u
w=@wp_half@
ng=1
m=@half@
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -350 0 0 {name=M_nor_pd
l=0.13u
w=@wp_half@
ng=1
m=@half@
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M_nor_nd
l=0.13u
w=@wn_half@
ng=1
m=@half@
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=M_nor_ne
l=0.13u
w=@wn_half@
ng=1
m=@half@
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M_output_p
l=0.13u
w=@wp@
ng=1
m=@fingers@
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M_output_n
l=0.13u
w=@wn@
ng=1
m=@fingers@
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -200 0 0 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -230 0 1 {name=l10 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 -170 0 1 {name=l11 sig_type=std_logic lab=PG}
C {lab_pin.sym} 320 -200 0 1 {name=l12 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 430 -200 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 470 -230 0 1 {name=l14 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 470 -170 0 1 {name=l15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 470 -200 0 1 {name=l16 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 280 200 0 0 {name=l17 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 170 0 1 {name=l18 sig_type=std_logic lab=PG}
C {lab_pin.sym} 320 230 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 350 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 320 0 1 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 380 0 1 {name=l23 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 320 350 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -200 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 -230 0 1 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 720 -170 0 1 {name=l27 sig_type=std_logic lab=NG}
C {lab_pin.sym} 720 -200 0 1 {name=l28 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 680 -350 0 0 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 720 -380 0 1 {name=l30 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 720 -320 0 1 {name=l31 sig_type=std_logic lab=Y}
C {lab_pin.sym} 720 -350 0 1 {name=l32 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 680 200 0 0 {name=l33 sig_type=std_logic lab=D}
C {lab_pin.sym} 720 170 0 1 {name=l34 sig_type=std_logic lab=NG}
C {lab_pin.sym} 720 230 0 1 {name=l35 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 720 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 200 0 0 {name=l37 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 870 170 0 1 {name=l38 sig_type=std_logic lab=NG}
C {lab_pin.sym} 870 230 0 1 {name=l39 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 870 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -200 0 0 {name=l41 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1120 -230 0 1 {name=l42 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1120 -170 0 1 {name=l43 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 1120 -200 0 1 {name=l44 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1080 200 0 0 {name=l45 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1120 170 0 1 {name=l46 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 1120 230 0 1 {name=l47 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1120 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=D}
C {ipin.sym} -200 0 0 0 {name=p2 lab=EN}
C {opin.sym} 1300 0 0 0 {name=p3 lab=PAD}
C {iopin.sym} -200 -400 0 1 {name=p4 lab=VDDD}
C {iopin.sym} -200 450 0 1 {name=p5 lab=VSSD}
C {iopin.sym} -200 500 0 1 {name=p6 lab=VSS}
