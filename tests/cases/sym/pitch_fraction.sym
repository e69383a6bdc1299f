# line 4: the slice is 2.5 pitches wide, not a whole number
cell astap
param tracks 5
pitches tracks/2

tap VSS t2
tap VDD t7
