cell asdly
pitches 6

param wd 300       # delay and isolation nmos width, nm
param lc 1000      # load gate length, sets the stage delay
param wcn 560      # load nmos width, the most the row holds under the t3 contacts
param wcp 980      # load pmos width, the most the row holds above the t5 contacts

input A
output Y T

# columns: 0 T, 1 isolation gate, 2 rail, 3 load gate, 4 rail, 5 delay gate, 6 Y
nmos wd        T Y VSS Y(l=lc,w=wcn) VSS A Y
pmos wd*beta   T Y VDD Y(l=lc,w=wcp) VDD A Y

poly Y 1 3 t4
gate Y 3 t5
gate A 5 t3 left

m1 Y c6 n c6 p
m1 Y c6 t5 c3 t5
m1 T c0 n c0 p

pin A v4 t3 t4
pin Y v5 t2 t7
pin T v0 t2 t7
