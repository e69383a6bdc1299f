# line 12: via1 takes only 'horizontal' after its point
cell inv
pitches 3

input A
output Y

nmos 500 VSS A Y
pmos 980 VDD A Y

gate A 1 t4 left
via1 Y c2 t4 sideways
m1 Y c2 n c2 p
pin A v0 t3 t4
