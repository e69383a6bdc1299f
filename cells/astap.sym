cell astap
pitches 2

# each tap keeps Act_b from a kit cell's tap strip on the rail line of the next row
tap VSS t2
tap VDD t7
