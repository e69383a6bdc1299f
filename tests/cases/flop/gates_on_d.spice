* cells with D on the gates of one inverter and on one diffusion, for the hand check of pin capacitance
.subckt low_fail D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
X1 dn D VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
X2 D dn x VSS sg13_lv_nmos ad=0.1p pd=1.3u as=57f ps=0.68u w=0.3u l=0.13u
C0 D VSS 0.5f
C1 D dn 0.2f
.ends
.subckt low_pass D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
X1 dn D VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
X2 D dn x VSS sg13_lv_nmos ad=0.1p pd=1.3u as=57f ps=0.68u w=0.3u l=0.13u
C0 D VSS 0.5f
C1 D dn 0.2f
.ends
.subckt high_pass D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
X1 dn D VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
X2 D dn x VSS sg13_lv_nmos ad=0.1p pd=1.3u as=57f ps=0.68u w=0.3u l=0.13u
C0 D VSS 0.5f
C1 D dn 0.2f
.ends
.subckt high_fail D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
X1 dn D VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
X2 D dn x VSS sg13_lv_nmos ad=0.1p pd=1.3u as=57f ps=0.68u w=0.3u l=0.13u
C0 D VSS 0.5f
C1 D dn 0.2f
.ends
.subckt fall_fail D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
X1 dn D VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
X2 D dn x VSS sg13_lv_nmos ad=0.1p pd=1.3u as=57f ps=0.68u w=0.3u l=0.13u
C0 D VSS 0.5f
C1 D dn 0.2f
.ends
.subckt garbled D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
X1 dn D VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
X2 D dn x VSS sg13_lv_nmos ad=0.1p pd=1.3u as=57f ps=0.68u w=0.3u l=0.13u
C0 D VSS 0.5f
C1 D dn 0.2f
.ends
