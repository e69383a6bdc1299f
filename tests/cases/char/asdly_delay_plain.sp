* asdly from A to Y at one grid point, written apart from aslew char
* Run from a folder build/tests/NAME, so the extracted netlist is two folders up.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../extracted/asdly.spice
.temp 25

* grid point of the Liberty tables
.param transition=1.28n load=0.0005p
* a straight rail-to-rail ramp whose 20 % to 80 % time is the transition
.param ramp={transition/0.6}
.param start=0.2n hold=3n

vvdd VDD 0 1.2
vvss VSS 0 0
va A 0 pwl(0 0 {start} 0 {start+ramp} 1.2 {start+ramp+hold} 1.2 {start+2*ramp+hold} 0)
xdly A Y T VDD VSS asdly
cload Y 0 {load}

.control
set num_threads=1
tran 1p 11n 0 1p
meas tran fall_delay trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
meas tran rise_delay trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
meas tran fall_transition trig v(Y) val=0.96 fall=1 targ v(Y) val=0.24 fall=1
meas tran rise_transition trig v(Y) val=0.24 rise=1 targ v(Y) val=0.96 rise=1
echo "plain fall_delay $&fall_delay"
echo "plain rise_delay $&rise_delay"
echo "plain fall_transition $&fall_transition"
echo "plain rise_transition $&rise_transition"
.endc
.end
