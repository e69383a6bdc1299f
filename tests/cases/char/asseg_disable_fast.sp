* asseg_w4's disable from EN at fast, 0 to z, at two input transitions, written apart from aslew char
* Run from a folder build/tests/NAME, so the extracted netlist is two folders up. Instance a sees EN
* fall with the shorter transition and instance b with the longer. D is low, and a source holds each
* PAD at 10 % of the supply.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include ../../extracted/asseg_w4.spice
.temp -40

* the input transitions of two rows of the Liberty tables, and when EN starts to fall
.param shorter=160p longer=640p start=0.5n
* straight rail-to-rail ramps whose 20 % to 80 % times are the transitions
.param ramp_a={shorter/0.6} ramp_b={longer/0.6}

vvddd VDDD 0 1.32
vvssd VSSD 0 0
vvss VSS 0 0
vd D 0 0
vena ENA 0 pwl(0 1.32 {start} 1.32 {start+ramp_a} 0)
venb ENB 0 pwl(0 1.32 {start} 1.32 {start+ramp_b} 0)
vholda PADA 0 0.132
vholdb PADB 0 0.132
xa D ENA PADA VDDD VSSD VSS asseg_w4
xb D ENB PADB VDDD VSSD VSS asseg_w4

* the current falls from nine tenths to a tenth in about 20 ps, so the step is a hundredth of that
.control
set num_threads=1
set wr_singlescale
tran 0.2p 2.5n 0 0.2p
wrdata shorter.txt i(vholda)
wrdata longer.txt i(vholdb)
.endc
.end
