v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -270 20 -320 {lab=VDD}
N 20 270 20 320 {lab=VSS}
N 20 -240 30 -240 {lab=VDD}
N 30 -240 30 -320 {lab=VDD}
N 20 240 30 240 {lab=VSS}
N 30 240 30 320 {lab=VSS}
N -20 -240 -20 0 {lab=CLK}
N -20 0 -20 240 {lab=CLK}
N -60 0 -20 0 {lab=CLK}
N 20 -210 20 0 {lab=CN}
N 20 0 20 210 {lab=CN}
N 20 0 60 0 {lab=CN}
N 220 -270 220 -320 {lab=VDD}
N 220 270 220 320 {lab=VSS}
N 220 -240 230 -240 {lab=VDD}
N 230 -240 230 -320 {lab=VDD}
N 220 240 230 240 {lab=VSS}
N 230 240 230 320 {lab=VSS}
N 180 -240 180 0 {lab=CN}
N 180 0 180 240 {lab=CN}
N 140 0 180 0 {lab=CN}
N 220 -210 220 0 {lab=CP}
N 220 0 220 210 {lab=CP}
N 220 0 260 0 {lab=CP}
N 420 -240 430 -240 {lab=VDD}
N 430 -240 430 -320 {lab=VDD}
N 420 240 430 240 {lab=VSS}
N 430 240 430 320 {lab=VSS}
N 360 -240 380 -240 {lab=CN}
N 360 240 380 240 {lab=CP}
N 420 -270 420 -290 {lab=D}
N 420 -290 380 -290 {lab=D}
N 420 270 420 290 {lab=D}
N 420 290 380 290 {lab=D}
N 420 -210 420 0 {lab=MA}
N 420 0 420 210 {lab=MA}
N 420 0 460 0 {lab=MA}
N 560 -240 580 -240 {lab=MA}
N 660 -240 680 -240 {lab=RN}
N 620 -270 620 -320 {lab=VDD}
N 620 -240 630 -240 {lab=VDD}
N 630 -240 630 -320 {lab=VDD}
N 720 -270 720 -320 {lab=VDD}
N 720 -240 730 -240 {lab=VDD}
N 730 -240 730 -320 {lab=VDD}
N 620 -210 720 -210 {lab=MB}
N 560 160 580 160 {lab=MA}
N 560 240 580 240 {lab=RN}
N 620 190 620 200 {lab=MN1}
N 620 200 620 210 {lab=MN1}
N 620 270 620 320 {lab=VSS}
N 620 160 630 160 {lab=VSS}
N 620 240 630 240 {lab=VSS}
N 630 160 630 240 {lab=VSS}
N 630 240 630 320 {lab=VSS}
N 620 -210 620 0 {lab=MB}
N 620 0 620 130 {lab=MB}
N 620 0 660 0 {lab=MB}
N 860 -160 880 -160 {lab=CP}
N 860 -240 880 -240 {lab=MB}
N 920 -190 920 -200 {lab=MP2}
N 920 -200 920 -210 {lab=MP2}
N 920 -270 920 -320 {lab=VDD}
N 920 -160 930 -160 {lab=VDD}
N 920 -240 930 -240 {lab=VDD}
N 930 -160 930 -240 {lab=VDD}
N 930 -240 930 -320 {lab=VDD}
N 860 160 880 160 {lab=CN}
N 860 240 880 240 {lab=MB}
N 920 190 920 200 {lab=MN2}
N 920 200 920 210 {lab=MN2}
N 920 270 920 320 {lab=VSS}
N 920 160 930 160 {lab=VSS}
N 920 240 930 240 {lab=VSS}
N 930 160 930 240 {lab=VSS}
N 930 240 930 320 {lab=VSS}
N 920 -130 920 0 {lab=MA}
N 920 0 920 130 {lab=MA}
N 920 0 960 0 {lab=MA}
N 1120 -240 1130 -240 {lab=VDD}
N 1130 -240 1130 -320 {lab=VDD}
N 1120 240 1130 240 {lab=VSS}
N 1130 240 1130 320 {lab=VSS}
N 1060 -240 1080 -240 {lab=CP}
N 1060 240 1080 240 {lab=CN}
N 1120 -270 1120 -290 {lab=MB}
N 1120 -290 1080 -290 {lab=MB}
N 1120 270 1120 290 {lab=MB}
N 1120 290 1080 290 {lab=MB}
N 1120 -210 1120 0 {lab=S}
N 1120 0 1120 210 {lab=S}
N 1120 0 1160 0 {lab=S}
N 1320 -270 1320 -320 {lab=VDD}
N 1320 270 1320 320 {lab=VSS}
N 1320 -240 1330 -240 {lab=VDD}
N 1330 -240 1330 -320 {lab=VDD}
N 1320 240 1330 240 {lab=VSS}
N 1330 240 1330 320 {lab=VSS}
N 1280 -240 1280 0 {lab=S}
N 1280 0 1280 240 {lab=S}
N 1240 0 1280 0 {lab=S}
N 1320 -210 1320 0 {lab=SB}
N 1320 0 1320 210 {lab=SB}
N 1320 0 1360 0 {lab=SB}
N 1460 -160 1480 -160 {lab=CN}
N 1460 -240 1480 -240 {lab=SB}
N 1560 -240 1580 -240 {lab=RN}
N 1520 -190 1520 -200 {lab=SP}
N 1520 -200 1520 -210 {lab=SP}
N 1520 -270 1520 -320 {lab=VDD}
N 1620 -270 1620 -320 {lab=VDD}
N 1520 -160 1650 -160 {lab=VDD}
N 1650 -160 1650 -320 {lab=VDD}
N 1520 -240 1530 -240 {lab=VDD}
N 1530 -240 1530 -320 {lab=VDD}
N 1620 -240 1630 -240 {lab=VDD}
N 1630 -240 1630 -320 {lab=VDD}
N 1460 80 1480 80 {lab=CP}
N 1460 160 1480 160 {lab=RN}
N 1460 240 1480 240 {lab=SB}
N 1520 110 1520 120 {lab=SN1}
N 1520 120 1520 130 {lab=SN1}
N 1520 190 1520 200 {lab=SN2}
N 1520 200 1520 210 {lab=SN2}
N 1520 270 1520 320 {lab=VSS}
N 1520 80 1530 80 {lab=VSS}
N 1520 160 1530 160 {lab=VSS}
N 1520 240 1530 240 {lab=VSS}
N 1530 80 1530 160 {lab=VSS}
N 1530 160 1530 240 {lab=VSS}
N 1530 240 1530 320 {lab=VSS}
N 1520 -130 1520 0 {lab=S}
N 1520 0 1520 50 {lab=S}
N 1520 0 1560 0 {lab=S}
N 1870 -270 1870 -320 {lab=VDD}
N 1870 270 1870 320 {lab=VSS}
N 1870 -240 1880 -240 {lab=VDD}
N 1880 -240 1880 -320 {lab=VDD}
N 1870 240 1880 240 {lab=VSS}
N 1880 240 1880 320 {lab=VSS}
N 1830 -240 1830 0 {lab=S}
N 1830 0 1830 240 {lab=S}
N 1790 0 1830 0 {lab=S}
N 1870 -210 1870 0 {lab=Q}
N 1870 0 1870 210 {lab=Q}
N 1870 0 1910 0 {lab=Q}
N 2070 -270 2070 -320 {lab=VDD}
N 2070 270 2070 320 {lab=VSS}
N 2070 -240 2080 -240 {lab=VDD}
N 2080 -240 2080 -320 {lab=VDD}
N 2070 240 2080 240 {lab=VSS}
N 2080 240 2080 320 {lab=VSS}
N 2030 -240 2030 0 {lab=SB}
N 2030 0 2030 240 {lab=SB}
N 1990 0 2030 0 {lab=SB}
N 2070 -210 2070 0 {lab=QN}
N 2070 0 2070 210 {lab=QN}
N 2070 0 2110 0 {lab=QN}
N -40 -320 20 -320 {lab=VDD}
N 20 -320 30 -320 {lab=VDD}
N 30 -320 220 -320 {lab=VDD}
N 220 -320 230 -320 {lab=VDD}
N 230 -320 430 -320 {lab=VDD}
N 430 -320 620 -320 {lab=VDD}
N 620 -320 630 -320 {lab=VDD}
N 630 -320 720 -320 {lab=VDD}
N 720 -320 730 -320 {lab=VDD}
N 730 -320 920 -320 {lab=VDD}
N 920 -320 930 -320 {lab=VDD}
N 930 -320 1130 -320 {lab=VDD}
N 1130 -320 1320 -320 {lab=VDD}
N 1320 -320 1330 -320 {lab=VDD}
N 1330 -320 1520 -320 {lab=VDD}
N 1520 -320 1530 -320 {lab=VDD}
N 1530 -320 1620 -320 {lab=VDD}
N 1620 -320 1630 -320 {lab=VDD}
N 1630 -320 1650 -320 {lab=VDD}
N 1650 -320 1870 -320 {lab=VDD}
N 1870 -320 1880 -320 {lab=VDD}
N 1880 -320 2070 -320 {lab=VDD}
N 2070 -320 2080 -320 {lab=VDD}
N 2080 -320 2110 -320 {lab=VDD}
N -40 320 20 320 {lab=VSS}
N 20 320 30 320 {lab=VSS}
N 30 320 220 320 {lab=VSS}
N 220 320 230 320 {lab=VSS}
N 230 320 430 320 {lab=VSS}
N 430 320 620 320 {lab=VSS}
N 620 320 630 320 {lab=VSS}
N 630 320 920 320 {lab=VSS}
N 920 320 930 320 {lab=VSS}
N 930 320 1130 320 {lab=VSS}
N 1130 320 1320 320 {lab=VSS}
N 1320 320 1330 320 {lab=VSS}
N 1330 320 1520 320 {lab=VSS}
N 1520 320 1530 320 {lab=VSS}
N 1530 320 1870 320 {lab=VSS}
N 1870 320 1880 320 {lab=VSS}
N 1880 320 2070 320 {lab=VSS}
N 2070 320 2080 320 {lab=VSS}
N 2080 320 2110 320 {lab=VSS}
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
C {ipin.sym} -60 0 0 0 {name=p1 lab=CLK}
C {lab_pin.sym} 60 0 0 1 {name=p2 sig_type=std_logic lab=CN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M_buffered_clock_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M_buffered_clock_n
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 0 0 0 {name=p3 sig_type=std_logic lab=CN}
C {lab_pin.sym} 260 0 0 1 {name=p4 sig_type=std_logic lab=CP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M_master_pass_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M_master_pass_n
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -240 0 0 {name=p5 sig_type=std_logic lab=CN}
C {lab_pin.sym} 360 240 0 0 {name=p6 sig_type=std_logic lab=CP}
C {ipin.sym} 380 -290 0 0 {name=p7 lab=D}
C {lab_pin.sym} 380 290 0 0 {name=p8 sig_type=std_logic lab=D}
C {lab_pin.sym} 460 0 0 1 {name=p9 sig_type=std_logic lab=MA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=M_master_nand_p1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -240 0 0 {name=M_master_nand_p2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 560 -240 0 0 {name=p10 sig_type=std_logic lab=MA}
C {ipin.sym} 660 -240 0 0 {name=p11 lab=RN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M_master_nand_n1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M_master_nand_n2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 160 0 0 {name=p12 sig_type=std_logic lab=MA}
C {lab_pin.sym} 560 240 0 0 {name=p13 sig_type=std_logic lab=RN}
C {lab_wire.sym} 620 200 0 0 {name=p14 sig_type=std_logic lab=MN1}
C {lab_pin.sym} 660 0 0 1 {name=p15 sig_type=std_logic lab=MB}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=M_master_keeper_p1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=M_master_keeper_p2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -160 0 0 {name=p16 sig_type=std_logic lab=CP}
C {lab_pin.sym} 860 -240 0 0 {name=p17 sig_type=std_logic lab=MB}
C {lab_wire.sym} 920 -200 0 0 {name=p18 sig_type=std_logic lab=MP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=M_master_keeper_n1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=M_master_keeper_n2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 160 0 0 {name=p19 sig_type=std_logic lab=CN}
C {lab_pin.sym} 860 240 0 0 {name=p20 sig_type=std_logic lab=MB}
C {lab_wire.sym} 920 200 0 0 {name=p21 sig_type=std_logic lab=MN2}
C {lab_pin.sym} 960 0 0 1 {name=p22 sig_type=std_logic lab=MA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=M_slave_pass_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=M_slave_pass_n
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -240 0 0 {name=p23 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1060 240 0 0 {name=p24 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1080 -290 0 0 {name=p25 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1080 290 0 0 {name=p26 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1160 0 0 1 {name=p27 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -240 0 0 {name=M_slave_inverter_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=M_slave_inverter_n
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 0 0 0 {name=p28 sig_type=std_logic lab=S}
C {lab_pin.sym} 1360 0 0 1 {name=p29 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -160 0 0 {name=M_slave_keeper_p1
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -240 0 0 {name=M_slave_keeper_p2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=M_slave_clear_p
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -160 0 0 {name=p30 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1460 -240 0 0 {name=p31 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1560 -240 0 0 {name=p32 sig_type=std_logic lab=RN}
C {lab_wire.sym} 1520 -200 0 0 {name=p33 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=M_slave_keeper_n1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=M_slave_keeper_n2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=M_slave_keeper_n3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 80 0 0 {name=p34 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1460 160 0 0 {name=p35 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1460 240 0 0 {name=p36 sig_type=std_logic lab=SB}
C {lab_wire.sym} 1520 120 0 0 {name=p37 sig_type=std_logic lab=SN1}
C {lab_wire.sym} 1520 200 0 0 {name=p38 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1560 0 0 1 {name=p39 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -240 0 0 {name=M_output_p
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 240 0 0 {name=M_output_n
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1790 0 0 0 {name=p40 sig_type=std_logic lab=S}
C {opin.sym} 1910 0 0 0 {name=p41 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -240 0 0 {name=M_inverted_output_p
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 240 0 0 {name=M_inverted_output_n
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1990 0 0 0 {name=p42 sig_type=std_logic lab=SB}
C {opin.sym} 2110 0 0 0 {name=p43 lab=QN}
C {iopin.sym} -40 -320 0 1 {name=p44 lab=VDD}
C {iopin.sym} -40 320 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 1620 -210 0 1 {name=p90 sig_type=std_logic lab=S}
