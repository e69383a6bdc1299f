# line 6: the ntap island one track below the VDD rail line lies closer than Act_b to a kit cell's tap strip on it
cell astap
pitches 2

tap VSS t2
tap VDD t8
