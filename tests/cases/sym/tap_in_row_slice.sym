# line 12: a tap in a row slice, whose taps belong in the tap cell
cell inv
pitches 3

input A
output Y

nmos 500 VSS A Y
pmos 980 VDD A Y

gate A 1 t4 left
tap VSS t2

m1 Y c2 n c2 p

pin A v0 t3 t4
pin Y v1 t3 t5
