* hand-written cases for tests/pad_capacitance.py; each subckt breaks one thing
.subckt gate_on_pad A PAD VDD VSS
X1 PAD A VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.76p pd=4.76u as=0.76p ps=4.76u pre_layout=0
X2 VSS PAD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.38p pd=2.76u as=0.38p ps=2.76u pre_layout=0
C1 PAD VSS 10f
.ends
.subckt mixed_layout A PAD VDD VSS
X1 PAD A VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.76p pd=4.76u as=0.76p ps=4.76u pre_layout=0
X2 PAD A VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.52p pd=8.76u as=1.52p ps=8.76u pre_layout=1
C1 PAD VSS 10f
.ends
.subckt garbled_width A PAD VDD VSS
X1 PAD A VSS VSS sg13_lv_nmos w=2.O2u l=0.13u ad=0.76p pd=4.76u as=0.76p ps=4.76u pre_layout=0
C1 PAD VSS 10f
.ends
