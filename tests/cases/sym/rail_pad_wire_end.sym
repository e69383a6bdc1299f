# line 18: the vertical Metal2 wire of Y ends on track t8, and its endcap comes 0.175 um from a Via1 pad on the VDD rail ("comes 0.175 um from the Metal2 pad of a Via1 on the VDD rail")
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

via1 Y c2 t5
m2 Y c2 t5 c2 t8
