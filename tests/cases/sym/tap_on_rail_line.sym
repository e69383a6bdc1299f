# line 5: the ptap contact is centred on the VSS rail line, where a kit cell of the next row has its own
cell astap
pitches 2

tap VSS t0
tap VDD t7
