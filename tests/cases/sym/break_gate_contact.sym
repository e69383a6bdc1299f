# line 11: column 3 is a break in both rows, so it has no gate to contact
cell broken
pitches 5

input A
output Y

nmos 500 VSS A Y - VSS A Y
pmos 980 VDD A Y - VDD A Y

gate A 3 t4
gate A 1 t4 left
m1 Y c2 n c2 p
pin A v0 t3 t4
pin Y v1 t3 t5
