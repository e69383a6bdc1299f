* asseg_w4's disable from EN at one input transition, written apart from aslew char
* Run from a folder build/tests/NAME, so the extracted netlist is two folders up. The first run holds
* PAD at 90 % of the supply with D high, the second at 10 % with D low.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../extracted/asseg_w4.spice
.temp 25

* the input transition of the Liberty tables, and when EN starts to fall
.param transition=160p start=0.5n
* a straight rail-to-rail ramp whose 20 % to 80 % time is the transition
.param ramp={transition/0.6}

vvddd VDDD 0 1.2
vvssd VSSD 0 0
vvss VSS 0 0
vd D 0 1.2
ven EN 0 pwl(0 1.2 {start} 1.2 {start+ramp} 0)
vhold PAD 0 1.08
xseg D EN PAD VDDD VSSD VSS asseg_w4

.control
set num_threads=1
set wr_singlescale
tran 1p 2.5n 0 2p
wrdata high.txt i(vhold)
alter vd 0
alter vhold 0.12
tran 1p 2.5n 0 2p
wrdata low.txt i(vhold)
.endc
.end
