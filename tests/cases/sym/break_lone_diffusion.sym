# line 8: the diffusion at column 2 has a break on either side
cell lone
pitches 6

input A
output Y

nmos 500 VSS A Y - Y - VSS
pmos 980 VDD A Y A VDD A Y

gate A 1 t4
m1 Y c2 n c2 p
pin Y v1 t3 t5
pin A v0 t3 t4
