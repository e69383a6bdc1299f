* asseg_array with EN0 and D0 swapped
.subckt asseg_array EN0 D1 D2 D3 D0 EN1 EN2 EN3 PAD VDDD VSSD VSS
.ends
