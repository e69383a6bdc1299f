# line 7: a tap on a signal net, where only VDD and VSS have taps
cell astap
pitches 2

net N

tap N t2
