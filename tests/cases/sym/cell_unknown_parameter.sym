# line 3: the cell name takes a parameter that no param statement declares
param tracks 2
cell asdcap{width}
pitches tracks

nmos 560   VSS VDD(l=220) (DN)
pmos 980   VDD VSS(l=220) (DP)
