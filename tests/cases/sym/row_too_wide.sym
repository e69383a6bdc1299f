# line 8: the rows hold nine columns, more than one pitch has room for
cell inv
pitches 1

input A
output Y

nmos 500 VSS A Y A VSS A Y A VSS
pmos 980 VDD A Y A VDD A Y A VDD

gate A 1 t4

m1 Y c2 n c2 p

pin A v1 t4
pin Y v3 t3 t5
