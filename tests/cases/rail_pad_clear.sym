# Metal2 as near the rails as the grid allows while it keeps Mn_b from a Via1 pad on either rail.
# The Via1 landings on the narrowest contacted diffusions stand 0.34 um clear of the pads, and the
# wires on t2 and t7, the tracks next to the refused t1 and t8, 0.595 um.
cell rail
pitches 3

input A
output Y

nmos 300 VSS A Y
pmos 300 VDD A Y

gate A 1 t4 left

m1 Y c2 n c2 p
via1 Y c2 n
via1 Y c2 p
m2 Y c2 n c2 p
m2 Y c0 t2 c2 t2
m2 Y c0 t7 c2 t7
pin A v0 t3 t4
pin Y v1 t3 t5
