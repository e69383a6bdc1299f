# line 17: the wire on t1, 0.175 um from a Via1 pad on the VSS rail, comes before a via1 on t8 at 0.13 um ("comes 0.175 um from the Metal2 pad of a Via1 on the VSS rail")
cell inv
pitches 3

input A
output Y

nmos 500 VSS A Y
pmos 980 VDD A Y

gate A 1 t4 left

m1 Y c2 n c2 p
pin A v0 t3 t4
pin Y v1 t3 t5

m2 Y c0 t1 c2 t1
via1 Y c2 t8
