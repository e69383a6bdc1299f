* a segment without the array
.subckt asseg_w16 D EN PAD VDDD VSSD VSS
.ends
