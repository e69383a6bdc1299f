* cells whose netlist the hand check of pin capacitance must refuse
.subckt garbled_width D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=O.6u l=0.13u
C0 D VSS 0.5f
.ends
.subckt no_drain_area D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
X1 D dn x VSS sg13_lv_nmos pd=1.3u as=57f ps=0.68u w=0.3u l=0.13u
C0 D VSS 0.5f
.ends
.subckt no_device D VDD VSS
X0 dn dn VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
C0 D VSS 0.5f
.ends
.subckt no_capacitor D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
.ends
.subckt no_port A VDD VSS
X0 dn A VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
C0 A VSS 0.5f
.ends
.subckt unfinished D VDD VSS
X0 dn D VDD VDD sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u
C0 D VSS 0.5f
