# line 11: the gate contacts one track apart bring the two stripes of the split column within Gat_b
param tracks 2                # width in tracks
param length tracks*500-780   # the longest gate beside one contacted diffusion
cell asdcap{tracks}
pitches tracks

net DN DP

# columns: 0 rail, 1 gate split between the rows, 2 diffusion with no contact
nmos 560   VSS VDD(l=length) (DN)
pmos 980   VDD VSS(l=length) (DP)

# the nmos gate reaches VDD over column 0, the pmos gate reaches VSS on the right
gate VDD 1 t3 c0
gate VSS 1 t4 v1

m1 VDD c0 t3 c0 p
m1 VSS v1 t4 v1 t0
