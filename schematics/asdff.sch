v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -270 20 -300 {lab=VDD}
N 20 -210 20 -180 {lab=CN}
N -20 -240 -50 -240 {lab=CLK}
N 20 -240 50 -240 {lab=VDD}
N 20 210 20 180 {lab=CN}
N 20 270 20 300 {lab=VSS}
N -20 240 -50 240 {lab=CLK}
N 20 240 50 240 {lab=VSS}
N 220 -270 220 -300 {lab=VDD}
N 220 -210 220 -180 {lab=CM}
N 180 -240 150 -240 {lab=CLK}
N 220 -240 250 -240 {lab=VDD}
N 220 210 220 180 {lab=CM}
N 220 270 220 300 {lab=VSS}
N 180 240 150 240 {lab=CLK}
N 220 240 250 240 {lab=VSS}
N 420 -270 420 -300 {lab=VDD}
N 420 -210 420 -180 {lab=CP}
N 380 -240 350 -240 {lab=CN}
N 420 -240 450 -240 {lab=VDD}
N 420 210 420 180 {lab=CP}
N 420 270 420 300 {lab=VSS}
N 380 240 350 240 {lab=CN}
N 420 240 450 240 {lab=VSS}
N 620 -270 620 -300 {lab=VDD}
N 620 -210 620 -180 {lab=DB}
N 580 -240 550 -240 {lab=D}
N 620 -240 650 -240 {lab=VDD}
N 620 210 620 180 {lab=DB}
N 620 270 620 300 {lab=DN1}
N 580 240 550 240 {lab=RN}
N 620 240 650 240 {lab=VSS}
N 820 -270 820 -300 {lab=VDD}
N 820 -210 820 -180 {lab=DB}
N 780 -240 750 -240 {lab=RN}
N 820 -240 850 -240 {lab=VDD}
N 820 210 820 180 {lab=DN1}
N 820 270 820 300 {lab=VSS}
N 780 240 750 240 {lab=D}
N 820 240 850 240 {lab=VSS}
N 1020 -270 1020 -300 {lab=DB}
N 1020 -210 1020 -180 {lab=MA}
N 980 -240 950 -240 {lab=CN}
N 1020 -240 1050 -240 {lab=VDD}
N 1020 210 1020 180 {lab=MA}
N 1020 270 1020 300 {lab=DB}
N 980 240 950 240 {lab=CP}
N 1020 240 1050 240 {lab=VSS}
N 1220 -270 1220 -300 {lab=VDD}
N 1220 -210 1220 -180 {lab=MB}
N 1180 -240 1150 -240 {lab=MA}
N 1220 -240 1250 -240 {lab=VDD}
N 1220 210 1220 180 {lab=MB}
N 1220 270 1220 300 {lab=VSS}
N 1180 240 1150 240 {lab=MA}
N 1220 240 1250 240 {lab=VSS}
N 1420 -270 1420 -300 {lab=MP1}
N 1420 -210 1420 -180 {lab=MA}
N 1380 -240 1350 -240 {lab=CP}
N 1420 -240 1450 -240 {lab=VDD}
N 1420 210 1420 180 {lab=MA}
N 1420 270 1420 300 {lab=MN1}
N 1380 240 1350 240 {lab=MB}
N 1420 240 1450 240 {lab=VSS}
N 1620 -270 1620 -300 {lab=VDD}
N 1620 -210 1620 -180 {lab=MP1}
N 1580 -240 1550 -240 {lab=MB}
N 1620 -240 1650 -240 {lab=VDD}
N 1620 210 1620 180 {lab=MN1}
N 1620 270 1620 300 {lab=MN2}
N 1580 240 1550 240 {lab=RN}
N 1620 240 1650 240 {lab=VSS}
N 1820 -270 1820 -300 {lab=VDD}
N 1820 -210 1820 -180 {lab=MA}
N 1780 -240 1750 -240 {lab=RN}
N 1820 -240 1850 -240 {lab=VDD}
N 1820 210 1820 180 {lab=MN2}
N 1820 270 1820 300 {lab=VSS}
N 1780 240 1750 240 {lab=CN}
N 1820 240 1850 240 {lab=VSS}
N 2020 -270 2020 -300 {lab=SP1}
N 2020 -210 2020 -180 {lab=S}
N 1980 -240 1950 -240 {lab=MB}
N 2020 -240 2050 -240 {lab=VDD}
N 2020 210 2020 180 {lab=S}
N 2020 270 2020 300 {lab=SN1}
N 1980 240 1950 240 {lab=CM}
N 2020 240 2050 240 {lab=VSS}
N 2220 -270 2220 -300 {lab=VDD}
N 2220 -210 2220 -180 {lab=SP1}
N 2180 -240 2150 -240 {lab=CLK}
N 2220 -240 2250 -240 {lab=VDD}
N 2220 210 2220 180 {lab=SN1}
N 2220 270 2220 300 {lab=VSS}
N 2180 240 2150 240 {lab=MB}
N 2220 240 2250 240 {lab=VSS}
N 2420 -270 2420 -300 {lab=VDD}
N 2420 -210 2420 -180 {lab=SB}
N 2380 -240 2350 -240 {lab=S}
N 2420 -240 2450 -240 {lab=VDD}
N 2420 210 2420 180 {lab=SB}
N 2420 270 2420 300 {lab=VSS}
N 2380 240 2350 240 {lab=S}
N 2420 240 2450 240 {lab=VSS}
N 2620 -270 2620 -300 {lab=SP2}
N 2620 -210 2620 -180 {lab=S}
N 2580 -240 2550 -240 {lab=CM}
N 2620 -240 2650 -240 {lab=VDD}
N 2620 210 2620 180 {lab=S}
N 2620 270 2620 300 {lab=SN2}
N 2580 240 2550 240 {lab=RN}
N 2620 240 2650 240 {lab=VSS}
N 2820 -270 2820 -300 {lab=VDD}
N 2820 -210 2820 -180 {lab=SP2}
N 2780 -240 2750 -240 {lab=SB}
N 2820 -240 2850 -240 {lab=VDD}
N 2820 210 2820 180 {lab=SN2}
N 2820 270 2820 300 {lab=SN3}
N 2780 240 2750 240 {lab=SB}
N 2820 240 2850 240 {lab=VSS}
N 3020 -270 3020 -300 {lab=VDD}
N 3020 -210 3020 -180 {lab=S}
N 2980 -240 2950 -240 {lab=RN}
N 3020 -240 3050 -240 {lab=VDD}
N 3020 210 3020 180 {lab=SN3}
N 3020 270 3020 300 {lab=VSS}
N 2980 240 2950 240 {lab=CLK}
N 3020 240 3050 240 {lab=VSS}
N 3220 -270 3220 -300 {lab=VDD}
N 3220 -210 3220 -180 {lab=Q}
N 3180 -240 3150 -240 {lab=S}
N 3220 -240 3250 -240 {lab=VDD}
N 3220 210 3220 180 {lab=Q}
N 3220 270 3220 300 {lab=VSS}
N 3180 240 3150 240 {lab=S}
N 3220 240 3250 240 {lab=VSS}
N 3420 -270 3420 -300 {lab=VDD}
N 3420 -210 3420 -180 {lab=QN}
N 3380 -240 3350 -240 {lab=SB}
N 3420 -240 3450 -240 {lab=VDD}
N 3420 210 3420 180 {lab=QN}
N 3420 270 3420 300 {lab=VSS}
N 3380 240 3350 240 {lab=SB}
N 3420 240 3450 240 {lab=VSS}
N -200 -120 -160 -120 {lab=D}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=D}
N -200 -80 -160 -80 {lab=CLK}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=CLK}
N -200 -40 -160 -40 {lab=RN}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=RN}
N -200 0 -160 0 {lab=Q}
C {opin.sym} -200 0 0 0 {name=p4 lab=Q}
N -200 40 -160 40 {lab=QN}
C {opin.sym} -200 40 0 0 {name=p5 lab=QN}
N -200 80 -160 80 {lab=VDD}
C {iopin.sym} -200 80 0 1 {name=p6 lab=VDD}
N -200 120 -160 120 {lab=VSS}
C {iopin.sym} -200 120 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M_inverted_clock_p
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M_inverted_clock_n
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M_slave_clock_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M_slave_clock_n
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M_buffered_clock_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M_buffered_clock_n
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=M_input_nand_p1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M_input_nand_n1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M_input_nand_p2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M_input_nand_n2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=M_master_pass_p
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=M_master_pass_n
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=M_master_inverter_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M_master_inverter_n
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=M_master_keeper_p1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=M_master_keeper_n1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=M_master_keeper_p2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M_master_keeper_n2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -240 0 0 {name=M_master_clear_p
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=M_master_keeper_n3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -240 0 0 {name=M_slave_inverter_p1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=M_slave_inverter_n1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -240 0 0 {name=M_slave_inverter_p2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 240 0 0 {name=M_slave_inverter_n2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -240 0 0 {name=M_slave_loop_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=M_slave_loop_n
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -240 0 0 {name=M_slave_keeper_p1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 240 0 0 {name=M_slave_keeper_n1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -240 0 0 {name=M_slave_keeper_p2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=M_slave_keeper_n2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -240 0 0 {name=M_slave_clear_p
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 240 0 0 {name=M_slave_keeper_n3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -240 0 0 {name=M_output_p
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 240 0 0 {name=M_output_n
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -240 0 0 {name=M_inverted_output_p
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 240 0 0 {name=M_inverted_output_n
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -180 0 1 {name=l2 sig_type=std_logic lab=CN}
C {lab_pin.sym} -50 -240 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 50 -240 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l5 sig_type=std_logic lab=CN}
C {lab_pin.sym} 20 300 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -50 240 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 50 240 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -180 0 1 {name=l10 sig_type=std_logic lab=CM}
C {lab_pin.sym} 150 -240 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 250 -240 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 180 0 1 {name=l13 sig_type=std_logic lab=CM}
C {lab_pin.sym} 220 300 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 240 0 0 {name=l15 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 250 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -180 0 1 {name=l18 sig_type=std_logic lab=CP}
C {lab_pin.sym} 350 -240 0 0 {name=l19 sig_type=std_logic lab=CN}
C {lab_pin.sym} 450 -240 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 180 0 1 {name=l21 sig_type=std_logic lab=CP}
C {lab_pin.sym} 420 300 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 240 0 0 {name=l23 sig_type=std_logic lab=CN}
C {lab_pin.sym} 450 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -180 0 1 {name=l26 sig_type=std_logic lab=DB}
C {lab_pin.sym} 550 -240 0 0 {name=l27 sig_type=std_logic lab=D}
C {lab_pin.sym} 650 -240 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 180 0 1 {name=l29 sig_type=std_logic lab=DB}
C {lab_pin.sym} 620 300 0 1 {name=l30 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 550 240 0 0 {name=l31 sig_type=std_logic lab=RN}
C {lab_pin.sym} 650 240 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -180 0 1 {name=l34 sig_type=std_logic lab=DB}
C {lab_pin.sym} 750 -240 0 0 {name=l35 sig_type=std_logic lab=RN}
C {lab_pin.sym} 850 -240 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 180 0 1 {name=l37 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 820 300 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 240 0 0 {name=l39 sig_type=std_logic lab=D}
C {lab_pin.sym} 850 240 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l41 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1020 -180 0 1 {name=l42 sig_type=std_logic lab=MA}
C {lab_pin.sym} 950 -240 0 0 {name=l43 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1050 -240 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 180 0 1 {name=l45 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1020 300 0 1 {name=l46 sig_type=std_logic lab=DB}
C {lab_pin.sym} 950 240 0 0 {name=l47 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1050 240 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -180 0 1 {name=l50 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1150 -240 0 0 {name=l51 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1250 -240 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 180 0 1 {name=l53 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1220 300 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 240 0 0 {name=l55 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1250 240 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -300 0 1 {name=l57 sig_type=std_logic lab=MP1}
C {lab_pin.sym} 1420 -180 0 1 {name=l58 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1350 -240 0 0 {name=l59 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1450 -240 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 180 0 1 {name=l61 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1420 300 0 1 {name=l62 sig_type=std_logic lab=MN1}
C {lab_pin.sym} 1350 240 0 0 {name=l63 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1450 240 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -180 0 1 {name=l66 sig_type=std_logic lab=MP1}
C {lab_pin.sym} 1550 -240 0 0 {name=l67 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1650 -240 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 180 0 1 {name=l69 sig_type=std_logic lab=MN1}
C {lab_pin.sym} 1620 300 0 1 {name=l70 sig_type=std_logic lab=MN2}
C {lab_pin.sym} 1550 240 0 0 {name=l71 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1650 240 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -180 0 1 {name=l74 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1750 -240 0 0 {name=l75 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1850 -240 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 180 0 1 {name=l77 sig_type=std_logic lab=MN2}
C {lab_pin.sym} 1820 300 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1750 240 0 0 {name=l79 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1850 240 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -300 0 1 {name=l81 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 2020 -180 0 1 {name=l82 sig_type=std_logic lab=S}
C {lab_pin.sym} 1950 -240 0 0 {name=l83 sig_type=std_logic lab=MB}
C {lab_pin.sym} 2050 -240 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 180 0 1 {name=l85 sig_type=std_logic lab=S}
C {lab_pin.sym} 2020 300 0 1 {name=l86 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1950 240 0 0 {name=l87 sig_type=std_logic lab=CM}
C {lab_pin.sym} 2050 240 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -300 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -180 0 1 {name=l90 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 2150 -240 0 0 {name=l91 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2250 -240 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 180 0 1 {name=l93 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 2220 300 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2150 240 0 0 {name=l95 sig_type=std_logic lab=MB}
C {lab_pin.sym} 2250 240 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -300 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -180 0 1 {name=l98 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2350 -240 0 0 {name=l99 sig_type=std_logic lab=S}
C {lab_pin.sym} 2450 -240 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 180 0 1 {name=l101 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2420 300 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2350 240 0 0 {name=l103 sig_type=std_logic lab=S}
C {lab_pin.sym} 2450 240 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -300 0 1 {name=l105 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 2620 -180 0 1 {name=l106 sig_type=std_logic lab=S}
C {lab_pin.sym} 2550 -240 0 0 {name=l107 sig_type=std_logic lab=CM}
C {lab_pin.sym} 2650 -240 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 180 0 1 {name=l109 sig_type=std_logic lab=S}
C {lab_pin.sym} 2620 300 0 1 {name=l110 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 2550 240 0 0 {name=l111 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2650 240 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -300 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -180 0 1 {name=l114 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 2750 -240 0 0 {name=l115 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2850 -240 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 180 0 1 {name=l117 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 2820 300 0 1 {name=l118 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 2750 240 0 0 {name=l119 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2850 240 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -300 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -180 0 1 {name=l122 sig_type=std_logic lab=S}
C {lab_pin.sym} 2950 -240 0 0 {name=l123 sig_type=std_logic lab=RN}
C {lab_pin.sym} 3050 -240 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 180 0 1 {name=l125 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 3020 300 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2950 240 0 0 {name=l127 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3050 240 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -300 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -180 0 1 {name=l130 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3150 -240 0 0 {name=l131 sig_type=std_logic lab=S}
C {lab_pin.sym} 3250 -240 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 180 0 1 {name=l133 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3220 300 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3150 240 0 0 {name=l135 sig_type=std_logic lab=S}
C {lab_pin.sym} 3250 240 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -300 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -180 0 1 {name=l138 sig_type=std_logic lab=QN}
C {lab_pin.sym} 3350 -240 0 0 {name=l139 sig_type=std_logic lab=SB}
C {lab_pin.sym} 3450 -240 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 180 0 1 {name=l141 sig_type=std_logic lab=QN}
C {lab_pin.sym} 3420 300 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3350 240 0 0 {name=l143 sig_type=std_logic lab=SB}
C {lab_pin.sym} 3450 240 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -120 0 1 {name=l145 sig_type=std_logic lab=D}
C {lab_pin.sym} -160 -80 0 1 {name=l146 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -160 -40 0 1 {name=l147 sig_type=std_logic lab=RN}
C {lab_pin.sym} -160 0 0 1 {name=l148 sig_type=std_logic lab=Q}
C {lab_pin.sym} -160 40 0 1 {name=l149 sig_type=std_logic lab=QN}
C {lab_pin.sym} -160 80 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 120 0 1 {name=l151 sig_type=std_logic lab=VSS}
